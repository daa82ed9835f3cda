# ==============================================================================
# __main__.py    Model figures against input frequency
# ==============================================================================

import argparse
import sys
from pathlib import Path

from measure import MeasureError
from model import ModelError
from model.track_hold import PERIOD, SAMPLES, Parameters, figures

# Odd bins of 64 samples at 1 GS/s, 15.625 to 484.375 MHz
TONES = [(2 * index + 1) / (SAMPLES * PERIOD) for index in range(SAMPLES // 4)]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="SFDR and SNDR of the error model")
    parser.add_argument("parameters", type=Path, help="model_parameters.json of a model bench run")
    parser.add_argument("--tone", type=float, action="append", help="coherent tone in MHz (default: every odd bin)")
    options = parser.parse_args(arguments)
    try:
        model = Parameters.from_json(options.parameters.read_text())
        tones = [tone * 1e6 for tone in options.tone] if options.tone else TONES
        results = [(tone, figures(model, tone)) for tone in tones]
        print(f"{'tone_mhz':>10} {'sfdr_db':>8} {'sndr_db':>8} {'hd2_dbc':>8} {'hd3_dbc':>8} {'hd5_dbc':>8}")
        for tone, result in results:
            print(f"{tone / 1e6:10.3f} {result['sfdr_db']:8.2f} {result['sndr_db']:8.2f} {result['hd2_dbc']:8.2f} "
                  f"{result['hd3_dbc']:8.2f} {result['hd5_dbc']:8.2f}")
    except (ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
