* Ideal stand-in with each answer on the other side of the first one
.include ideal_lnta.spice

* RANGES SWAPPED AND OUTPUTS INVERTED
* high range 20 mS, low range 40 mS, both with the output current in antiphase
.param ideal_gm_hi=-20m ideal_gm_lo=-40m

* COMMON MODES BELOW VB1
* inputs 40 mV (high) and 20 mV (low) below vb1, outputs 70 mV below
.param ideal_vin_hi=0.46 ideal_vin_lo=0.48 ideal_vout=0.43

* SUPPLY AND NOISE
* 5 mA, and the noise cells in reverse order (cell n gives 14 - n units)
.param ideal_idd=5m ideal_noise_first=13 ideal_noise_step=-1

* REFERENCE DETECTOR
* en turns at 0.5 V on the iref pin, about 50 uA
.param ideal_trip=0.5
