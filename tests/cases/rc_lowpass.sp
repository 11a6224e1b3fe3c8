RC low-pass reference waveform for the sine fit tests
* R = 1 kohm, C = 10 nF, so |H(1 kHz)| = 1/sqrt(1 + (2 pi 1e3 1e-5)^2) = -0.017112 dB.
* Regenerate with: ngspice -b rc_lowpass.sp
vtone tone 0 sin(0 1 1k)
r1 tone vout 1k
c1 vout 0 10n
.control
tran 2u 3m
set wr_vecnames
set numdgt=12
wrdata rc_lowpass.txt v(tone) v(vout)
.endc
.end
