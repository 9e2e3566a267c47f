* Ideal NMOS mirror of 1 whose output current rises by 20 % at the bottom of the
* sweep (0.4 V) and dies away within a few tenths of a volt: worst error 20 %
.subckt nap_mirror_n IN OUT BIAS S
VSENSE sense S 0
RIN IN sense 10Meg
BOUT OUT S i = i(VSENSE) * (1 + 0.2 * exp(-(v(OUT) - 0.4) / 0.1))
.ends nap_mirror_n
