Two-pole loop with a known phase margin, broken by the bench's main probe
* A(s) = 1000 / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi 2 MHz))) in unity negative feedback
.param main_v=0 main_i=0 sign=1 twopi=6.283185307
vprobe sum_ota sum dc 0 ac {main_v}
iprobe 0 sum_ota dc 0 ac {main_i}
g1 0 n1 sum_ota 0 {-sign*1e-3}
r1 n1 0 1meg
c1 n1 0 {1/(twopi*1e3*1e6)}
g2 0 out n1 0 1e-3
r2 out 0 1k
c2 out 0 {1/(twopi*2e6*1e3)}
rfb out sum 1m
rsum sum 0 1g
.end
