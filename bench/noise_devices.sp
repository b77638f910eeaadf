* far-tap noise: each traced device alone at the points of its cycle
.include devices_header.inc
.include devices.inc

* KLU is left off, since it breaks .noise
.include devices_control.inc
.end
