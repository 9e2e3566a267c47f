* Mirror with no output device, which must read as a failing error
.subckt nap_mirror IN OUT BIAS S VSS
VSENSE S sense 0
RIN sense IN 10Meg
.ends nap_mirror
