# ==============================================================================
# vce.py    Largest HBT collector-emitter voltage over a record
# ==============================================================================

import numpy as np

from measure import MeasureError
from measure.spicedata import voltage


def largest_vce(names, table, devices):
    if not devices:
        raise MeasureError("no devices to check")
    worst = None
    for path, collector, emitter in devices:
        vce = float(np.max(voltage(names, table, collector) - voltage(names, table, emitter)))
        if worst is None or vce > worst[0]:
            worst = (vce, path)
    return worst
