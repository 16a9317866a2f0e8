* tb_clock, the 8 GHz differential clock from the bench

* CML clock as another die would launch it: 0.45 V common mode and 300 mVpp per side
* into a 100 ohm differential load, so the open-circuit swing is 600 mVpp per side.
* 15 ps ramps, 50 % duty, ckp rises through the common mode at delay + k*125 ps.
* The source idles at its common mode until delay, so AC-coupled receivers start centred.
.subckt tb_clock ckp ckn vss params: delay=0
Vp srcp vss PWL(0 0.45 7.5p 0.75 55p 0.75 70p 0.15 117.5p 0.15 125p 0.45) r=0 td={delay}
Vn srcn vss PWL(0 0.45 7.5p 0.15 55p 0.15 70p 0.75 117.5p 0.75 125p 0.45) r=0 td={delay}
Rp srcp ckp 50
Rn srcn ckn 50
.ends tb_clock
