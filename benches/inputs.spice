* NAVE-TALLY input range and sample clock
* The range is fixed at every corner. At tt it puts vring at 1.046 V and 1.334 V. The top
* sits low enough for the pass device's headroom at slow_cold. The bottom stays 50 mV up,
* where the slow_cold ring still has gain, so the degree-4 correction can reach 52 dB in
* slow mode there (model testbench).
.param vin_low=0.050 vin_high=0.340
.param vin_mid={(vin_low + vin_high) / 2}
.param period={slow > 0.5 ? 40n : 10n}
.param en_on=1 en_cycle=2
