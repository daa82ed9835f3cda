* The cells of bench sfdr
* input_buffer, extracted by Magic
.subckt input_buffer vcc vss inp inn outp outn vbn vbn_ptat vcasc
C0 outp vss 1.2e-15
.ends
* sample_switch, extracted by Magic
.subckt sample_switch vcc vss inp inn holdp holdn ck_track ck_hold vbn vbn_ptat vcasc_hold
C0 holdp vss 2.1e-15
.ends
* bias_cell
.subckt bias_cell vcc vss vbn vbn_ptat vcasc vcasc_hold
R0 vcc vbn 10k
.ends
* output_buffer
.subckt output_buffer vcc vss inp inn outp outn vbn vcasc
R0 vcc outp 1k
.ends
