Tank with phase modulation at the reference rate, sidebands at -50 dBc
* beta = 2 * 10^(-50/20) rad peak at 125 MHz on a 4 GHz carrier of 0.35 V peak
btank tank 0 v = 0.35*sin(2*pi*4e9*time + 6.3246e-3*sin(2*pi*125e6*time + 0.4))
rload tank 0 1k

.options method=trap
.control
set num_threads=1
tran 2p 40n 0 5p
write spur_tank.raw v(tank)
.endc
.end
