* NAVE-TALLY input range and sample clock
* The range is fixed at every corner. At tt it puts vring at 1.00 V and 1.35 V.
.param vin_low=0.010 vin_high=0.360
.param vin_mid={(vin_low + vin_high) / 2}
.param period={slow > 0.5 ? 40n : 10n}
.param en_on=1 en_cycle=2
