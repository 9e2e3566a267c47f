* Pseudo-resistors with the N element left open, which must not read as a pass
.subckt nap_pseudores AP BP AN BN VSS
RP AP BP 1e12
CP AP BP 0.3f
.ends nap_pseudores
