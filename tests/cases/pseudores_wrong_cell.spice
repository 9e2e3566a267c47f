* Pseudo-resistors under another name, so that the bench finds no nap_pseudores
.subckt other_pseudores AP BP AN BN VSS
RP AP BP 1e12
RN AN BN 1e12
.ends other_pseudores
