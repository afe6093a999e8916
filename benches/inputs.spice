* NAVE-TALLY input range and sample clock
* The range is fixed at every corner. At tt it puts vring at 1.000 V and 1.334 V. The range
* sits lower than first planned, so the pass device keeps its headroom at slow_cold and
* the drawn ring still spans 60 edges at fast_hot.
.param vin_low=0.004 vin_high=0.340
.param vin_mid={(vin_low + vin_high) / 2}
.param period={slow > 0.5 ? 40n : 10n}
.param en_on=1 en_cycle=2
