* Pseudo-resistors with the P element left open, which must not read as a pass
.subckt nap_pseudores AP BP AN BN VSS
RN AN BN 1e12
CN AN BN 0.3f
.ends nap_pseudores
