* Parts of the power-up bench's cases

* Linear stand-in for one output
* OUT is offset plus VCM through two first-order lags (tau and tau2), weighted
* by weight and 1 - weight, so a weight over 1 overshoots.
.subckt powerup_model VCM OUT VSS params: offset=0 tau=100m weight=1 tau2=1
EIN copy VSS VCM VSS 1
RFIRST copy first {tau / 1n}
CFIRST first VSS 1n
RSECOND copy second {tau2 / 1n}
CSECOND second VSS 1n
EOUT1 OUT out1 first VSS {weight}
EOUT2 out1 out2 second VSS {1 - weight}
VOUT out2 VSS {offset}
.ends powerup_model
