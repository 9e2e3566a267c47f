* nap_ringn: n-well tap ring, no devices
.subckt nap_ringn VDD
.ends nap_ringn
