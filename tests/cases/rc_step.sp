RC step for the raw reader tests
v1 in 0 pulse(0 1 10n 1n 1n 20u 40u) ac 1
r1 in out 1k
c1 out 0 1n
.options method=trap

.control
set num_threads=1
tran 10n 6u 0 20n
meas tran t_half trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
if t_half > 0
  echo "t_half = $&t_half"
end
write rc_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(v1)

* COMPLEX PLOT
ac dec 5 1k 10meg
write rc_ac_ascii.raw v(in) v(out)
set filetype=binary
write rc_ac_binary.raw v(in) v(out)
.endc
.end
