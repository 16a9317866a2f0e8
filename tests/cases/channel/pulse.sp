channel pulse and loss against the model
* One UI (62.5 ps, 15 ps 10-90 % edges) of 1 V open circuit differential
* from 100 ps, through 50 ohm per side, into 50 ohm per side.
.include channel.sp
vp sp 0 PWL(0 0 100p 0 118.75p 0.5 162.5p 0.5 181.25p 0) ac 1
vn sn 0 PWL(0 0 100p 0 118.75p -0.5 162.5p -0.5 181.25p 0) ac 1 180
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50
xchannel inp inn outp outn 0 tb_channel
.control
set num_threads=1
tran 0.5p 3n 0 0.25p
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
set wr_singlescale
wrdata pulse.txt vd
ac lin 4 2g 8g
let loss = 0 - db(v(outp) - v(outn))
wrdata loss.txt loss
.endc
.end
