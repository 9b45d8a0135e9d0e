balun rc reference
* outp is in through a 1 ns pole; outn is outp inverted at 0.9 gain through a 0.5 ns pole
vin in 0 dc 0.9 ac 1 sin(0.9 0.1 20e6)
r1 in outp 1k
c1 outp 0 1p
e1 mid 0 vol='1.71 - 0.9*v(outp)'
r2 mid outn 1k
c2 outn 0 0.5p
.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
tran 0.1n 150n 0 0.5n
write balun_rc_binary.raw v(in) v(outp) v(outn)
set filetype=ascii
write balun_rc_ascii.raw v(in) v(outp) v(outn)
set filetype=binary
ac dec 1 1e6 1e9
write balun_rc_ac.raw v(in) v(outp) v(outn)
set filetype=ascii
write balun_rc_ac_ascii.raw v(in) v(outp) v(outn)
.endc
.end
