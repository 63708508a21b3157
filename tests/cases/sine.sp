sine into a resistor, for the raw file reader
v1 a 0 sin(0 0.5 1e9 0 0 30)
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
tran 10p 4n 0 10p
set filetype=binary
write sine_binary.raw v(a) v(b) i(v1)
set filetype=ascii
write sine_ascii.raw v(a) v(b) i(v1)
.endc
.end
