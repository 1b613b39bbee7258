* Shared bench sources around ramp_top, with the device and its column ADC load
.include sources.inc

* 2 pF of column ADC on each output
COUTP outp vss 2p
COUTN outn vss 2p
