* far-tap noise: .noise at the cycle's bias points
.include noise.inc

* KLU is left off, since it breaks .noise
.option method=trap
.include points.inc
.end
