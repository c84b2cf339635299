resistive 10 dB pi attenuator between 50 ohm ports, at 290 K

.param pad_shunt=96.248 pad_series=71.151 lead1=0 lead2=0
.options temp=16.85 tnom=16.85

vp1 src1 0 dc 0 ac 2
rp1 src1 p1 50 noisy=0
vp2 src2 0 dc 0 ac 0
rp2 src2 p2 50 noisy=0

rlead1 p1 pad1 {lead1 + 1e-6}
rshunt1 pad1 0 {pad_shunt}
rseries pad1 pad2 {pad_series}
rshunt2 pad2 0 {pad_shunt}
rlead2 pad2 p2 {lead2 + 1e-6}

.control
set wr_singlescale
set wr_vecnames
ac lin 121 1g 61g
let v1_re = real(v(p1))
let v1_im = imag(v(p1))
let v2_re = real(v(p2))
let v2_im = imag(v(p2))
wrdata forward.txt v1_re v1_im v2_re v2_im

alter vp1 acmag=0
alter vp2 acmag=2
ac lin 121 1g 61g
let v1_re = real(v(p1))
let v1_im = imag(v(p1))
let v2_re = real(v(p2))
let v2_im = imag(v(p2))
wrdata reverse.txt v1_re v1_im v2_re v2_im

alter vp1 acmag=2
alter vp2 acmag=0
noise v(p2) vp1 lin 121 1g 61g
setplot previous
wrdata noise.txt inoise_spectrum
.endc

.end
