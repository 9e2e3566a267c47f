* NMOS mirror with no output device, which must stop the run
.subckt nap_mirror_n IN OUT BIAS S
VSENSE sense S 0
RIN IN sense 10Meg
.ends nap_mirror_n
