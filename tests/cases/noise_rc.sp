RC noise for the spectrum reader, kT/C known
r1 out 0 10k
c1 out 0 1p
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0
.temp 27
.control
set num_threads=1
noise v(out) vnin dec 20 1e3 1e12
setplot noise1
write jitter_noise0.raw onoise_spectrum
.endc
.end
