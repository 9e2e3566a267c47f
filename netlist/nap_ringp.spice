* nap_ringp: substrate tap ring, no devices
.subckt nap_ringp VSS
.ends nap_ringp
