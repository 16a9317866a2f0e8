idac_dc: rx_idac operating points, codes, compliance and supply current

* supplies
* The block's own rail is measured alone, so the reference and the code drivers have their own sources.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference, 50 uA over the on-die resistor, with a 1 Meg source resistance
Iref vbench irefsource {50u/rspread}
Rrefshunt vbench irefsource 1meg
Vmref irefsource iref 0

* DAC 0 codes, static logic levels through 1 kohm
Vc0b0 c0b0src 0 0
Vc0b1 c0b1src 0 0
Vc0b2 c0b2src 0 0
Vc0b3 c0b3src 0 0
Vc0b4 c0b4src 0 0
Vc0b5 c0b5src 0 0
Vc0b6 c0b6src 0 0
Vc0b7 c0b7src 0 0
Vc0s c0ssrc 0 0
Rc0b0 c0b0src code0b0 1k
Rc0b1 c0b1src code0b1 1k
Rc0b2 c0b2src code0b2 1k
Rc0b3 c0b3src code0b3 1k
Rc0b4 c0b4src code0b4 1k
Rc0b5 c0b5src code0b5 1k
Rc0b6 c0b6src code0b6 1k
Rc0b7 c0b7src code0b7 1k
Rc0s c0ssrc code0s 1k

* DACs 1 to 5 share one magnitude source; 1, 3 and 5 take sign 0, 2 and 4 sign 1
Vrest restsrc 0 0
Vsignhigh signhigh 0 {vdd}
Rc1b0 restsrc code1b0 1k
Rc1b1 restsrc code1b1 1k
Rc1b2 restsrc code1b2 1k
Rc1b3 restsrc code1b3 1k
Rc1b4 restsrc code1b4 1k
Rc1b5 restsrc code1b5 1k
Rc1b6 restsrc code1b6 1k
Rc1b7 restsrc code1b7 1k
Rc1s 0 code1s 1k
Rc2b0 restsrc code2b0 1k
Rc2b1 restsrc code2b1 1k
Rc2b2 restsrc code2b2 1k
Rc2b3 restsrc code2b3 1k
Rc2b4 restsrc code2b4 1k
Rc2b5 restsrc code2b5 1k
Rc2b6 restsrc code2b6 1k
Rc2b7 restsrc code2b7 1k
Rc2s signhigh code2s 1k
Rc3b0 restsrc code3b0 1k
Rc3b1 restsrc code3b1 1k
Rc3b2 restsrc code3b2 1k
Rc3b3 restsrc code3b3 1k
Rc3b4 restsrc code3b4 1k
Rc3b5 restsrc code3b5 1k
Rc3b6 restsrc code3b6 1k
Rc3b7 restsrc code3b7 1k
Rc3s 0 code3s 1k
Rc4b0 restsrc code4b0 1k
Rc4b1 restsrc code4b1 1k
Rc4b2 restsrc code4b2 1k
Rc4b3 restsrc code4b3 1k
Rc4b4 restsrc code4b4 1k
Rc4b5 restsrc code4b5 1k
Rc4b6 restsrc code4b6 1k
Rc4b7 restsrc code4b7 1k
Rc4s signhigh code4s 1k
Rc5b0 restsrc code5b0 1k
Rc5b1 restsrc code5b1 1k
Rc5b2 restsrc code5b2 1k
Rc5b3 restsrc code5b3 1k
Rc5b4 restsrc code5b4 1k
Rc5b5 restsrc code5b5 1k
Rc5b6 restsrc code5b6 1k
Rc5b7 restsrc code5b7 1k
Rc5s 0 code5s 1k

xdut iref
+ code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s
+ code1b0 code1b1 code1b2 code1b3 code1b4 code1b5 code1b6 code1b7 code1s
+ code2b0 code2b1 code2b2 code2b3 code2b4 code2b5 code2b6 code2b7 code2s
+ code3b0 code3b1 code3b2 code3b3 code3b4 code3b5 code3b6 code3b7 code3s
+ code4b0 code4b1 code4b2 code4b3 code4b4 code4b5 code4b6 code4b7 code4s
+ code5b0 code5b1 code5b2 code5b3 code5b4 code5b5 code5b6 code5b7 code5s
+ ioffp0 ioffn0 ioffp1 ioffn1 ioffp2 ioffn2 ioffp3 ioffn3 ioffp4 ioffn4 ioffp5 ioffn5
+ ibctle ibclk ibc2c0 ibc2c1 ibc2c2 ibc2c3 ibc2c4 ibc2c5
+ ibsl0 ibsl1 ibsl2 ibsl3 ibsl4 ibsl5 vdd vss rx_idac
Vss vss 0 0

* offset loads, NMOS diodes like the slicer's (8 lvt fins), DAC 0 through ammeters
Vmp0 ioffp0 loadp0 0
Vmn0 ioffn0 loadn0 0
Nloadp0 loadp0 loadp0 vss vss nmos_lvt l=20n nfin=8
Nloadn0 loadn0 loadn0 vss vss nmos_lvt l=20n nfin=8
Nloadp1 ioffp1 ioffp1 vss vss nmos_lvt l=20n nfin=8
Nloadn1 ioffn1 ioffn1 vss vss nmos_lvt l=20n nfin=8
Nloadp2 ioffp2 ioffp2 vss vss nmos_lvt l=20n nfin=8
Nloadn2 ioffn2 ioffn2 vss vss nmos_lvt l=20n nfin=8
Nloadp3 ioffp3 ioffp3 vss vss nmos_lvt l=20n nfin=8
Nloadn3 ioffn3 ioffn3 vss vss nmos_lvt l=20n nfin=8
Nloadp4 ioffp4 ioffp4 vss vss nmos_lvt l=20n nfin=8
Nloadn4 ioffn4 ioffn4 vss vss nmos_lvt l=20n nfin=8
Nloadp5 ioffp5 ioffp5 vss vss nmos_lvt l=20n nfin=8
Nloadn5 ioffn5 ioffn5 vss vss nmos_lvt l=20n nfin=8

* bias outputs held at the compliance voltage under test
Vbctle ibctle 0 0.3
Vbclk ibclk 0 0.3
Vbc2c0 ibc2c0 0 0.3
Vbc2c1 ibc2c1 0 0.3
Vbc2c2 ibc2c2 0 0.3
Vbc2c3 ibc2c3 0 0.3
Vbc2c4 ibc2c4 0 0.3
Vbc2c5 ibc2c5 0 0.3
Vbsl0 ibsl0 0 0.3
Vbsl1 ibsl1 0 0.3
Vbsl2 ibsl2 0 0.3
Vbsl3 ibsl3 0 0.3
Vbsl4 ibsl4 0 0.3
Vbsl5 ibsl5 0 0.3

* wire load on the ports
Cwiref iref 0 {1f*wire*cspread}
Cwp0 ioffp0 0 {1f*wire*cspread}
Cwn0 ioffn0 0 {1f*wire*cspread}
Cwp1 ioffp1 0 {1f*wire*cspread}
Cwn1 ioffn1 0 {1f*wire*cspread}
Cwp2 ioffp2 0 {1f*wire*cspread}
Cwn2 ioffn2 0 {1f*wire*cspread}
Cwp3 ioffp3 0 {1f*wire*cspread}
Cwn3 ioffn3 0 {1f*wire*cspread}
Cwp4 ioffp4 0 {1f*wire*cspread}
Cwn4 ioffn4 0 {1f*wire*cspread}
Cwp5 ioffp5 0 {1f*wire*cspread}
Cwn5 ioffn5 0 {1f*wire*cspread}

.control
set num_threads=1
option noopiter

* code 0 everywhere
op
let high = v(vdd)
let current = i(vmp0)
set high = "$&high"
set zerop = "$&current"

* every DAC at full scale, DAC 0 towards ioffp0
alter vrest dc = $high
alter vc0b0 dc = $high
alter vc0b1 dc = $high
alter vc0b2 dc = $high
alter vc0b3 dc = $high
alter vc0b4 dc = $high
alter vc0b5 dc = $high
alter vc0b6 dc = $high
alter vc0b7 dc = $high
op
let reference = i(vmref)
let current = i(vmp0)
let leak = i(vmn0)
let supply = -i(vdd)
set reference = "$&reference"
set fullp = "$&current"
set leakn = "$&leak"
set supply = "$&supply"
set biaserr = 0
let worst = $biaserr
let error = abs(i(vbctle)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbclk)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c0)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c1)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c2)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c3)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c4)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c5)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl0)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl1)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl2)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl3)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl4)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl5)/$reference - 1)
if error gt worst
  let worst = error
end
set biaserr = "$&worst"
let ctle = i(vbctle)
set ctlelow = "$&ctle"

* bias outputs at 0.45 V
alter vbctle dc = 0.45
alter vbclk dc = 0.45
alter vbc2c0 dc = 0.45
alter vbc2c1 dc = 0.45
alter vbc2c2 dc = 0.45
alter vbc2c3 dc = 0.45
alter vbc2c4 dc = 0.45
alter vbc2c5 dc = 0.45
alter vbsl0 dc = 0.45
alter vbsl1 dc = 0.45
alter vbsl2 dc = 0.45
alter vbsl3 dc = 0.45
alter vbsl4 dc = 0.45
alter vbsl5 dc = 0.45
op
let worst = $biaserr
let error = abs(i(vbctle)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbclk)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c0)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c1)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c2)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c3)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c4)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbc2c5)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl0)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl1)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl2)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl3)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl4)/$reference - 1)
if error gt worst
  let worst = error
end
let error = abs(i(vbsl5)/$reference - 1)
if error gt worst
  let worst = error
end
set biaserr = "$&worst"
let ctle = i(vbctle)
set ctlehigh = "$&ctle"

* sign 1 at full scale
alter vc0s dc = $high
op
let current = i(vmn0)
let leak = i(vmp0)
set fulln = "$&current"
set leakp = "$&leak"
alter vc0s dc = 0

* major carries of DAC 0 towards ioffp0
* A binary array has its largest steps at the major carries, so only the codes on either side
* of each are solved, to save an operating point per code.
let lsb = ($fullp - $zerop)/255
set lsb = "$&lsb"
set dnlworst = 0
set inlworst = 0
set monotonic = 1
set carry = 2
repeat 7
let below = $carry - 1
set below = "$&below"
let bit = floor($below/1) - 2*floor($below/2)
if bit gt 0.5
  alter vc0b0 dc = $high
else
  alter vc0b0 dc = 0
end
let bit = floor($below/2) - 2*floor($below/4)
if bit gt 0.5
  alter vc0b1 dc = $high
else
  alter vc0b1 dc = 0
end
let bit = floor($below/4) - 2*floor($below/8)
if bit gt 0.5
  alter vc0b2 dc = $high
else
  alter vc0b2 dc = 0
end
let bit = floor($below/8) - 2*floor($below/16)
if bit gt 0.5
  alter vc0b3 dc = $high
else
  alter vc0b3 dc = 0
end
let bit = floor($below/16) - 2*floor($below/32)
if bit gt 0.5
  alter vc0b4 dc = $high
else
  alter vc0b4 dc = 0
end
let bit = floor($below/32) - 2*floor($below/64)
if bit gt 0.5
  alter vc0b5 dc = $high
else
  alter vc0b5 dc = 0
end
let bit = floor($below/64) - 2*floor($below/128)
if bit gt 0.5
  alter vc0b6 dc = $high
else
  alter vc0b6 dc = 0
end
let bit = floor($below/128) - 2*floor($below/256)
if bit gt 0.5
  alter vc0b7 dc = $high
else
  alter vc0b7 dc = 0
end
op
let current = i(vmp0)
set lower = "$&current"
let bit = floor($carry/1) - 2*floor($carry/2)
if bit gt 0.5
  alter vc0b0 dc = $high
else
  alter vc0b0 dc = 0
end
let bit = floor($carry/2) - 2*floor($carry/4)
if bit gt 0.5
  alter vc0b1 dc = $high
else
  alter vc0b1 dc = 0
end
let bit = floor($carry/4) - 2*floor($carry/8)
if bit gt 0.5
  alter vc0b2 dc = $high
else
  alter vc0b2 dc = 0
end
let bit = floor($carry/8) - 2*floor($carry/16)
if bit gt 0.5
  alter vc0b3 dc = $high
else
  alter vc0b3 dc = 0
end
let bit = floor($carry/16) - 2*floor($carry/32)
if bit gt 0.5
  alter vc0b4 dc = $high
else
  alter vc0b4 dc = 0
end
let bit = floor($carry/32) - 2*floor($carry/64)
if bit gt 0.5
  alter vc0b5 dc = $high
else
  alter vc0b5 dc = 0
end
let bit = floor($carry/64) - 2*floor($carry/128)
if bit gt 0.5
  alter vc0b6 dc = $high
else
  alter vc0b6 dc = 0
end
let bit = floor($carry/128) - 2*floor($carry/256)
if bit gt 0.5
  alter vc0b7 dc = $high
else
  alter vc0b7 dc = 0
end
op
let upper = i(vmp0)
let dnl = abs((upper - $lower)/$lsb - 1)
let inllower = abs(($lower - $zerop)/$lsb - $below)
let inlupper = abs((upper - $zerop)/$lsb - $carry)
if dnl gt $dnlworst
  set dnlworst = "$&dnl"
end
if inllower gt $inlworst
  set inlworst = "$&inllower"
end
if inlupper gt $inlworst
  set inlworst = "$&inlupper"
end
if upper le $lower
  set monotonic = 0
end
let next = 2*$carry
set carry = "$&next"
destroy all
end

* figures
let lsbua = $lsb*1e6
let lsberr = 100*abs(100*$lsb/$reference - 1)
let fullua = $fullp*1e6
let fullnua = $fulln*1e6
let sideerr = 100*abs($fulln/$fullp - 1)
let leakmax = abs($leakn)*1e6
if abs($leakp) gt abs($leakn)
  let leakmax = abs($leakp)*1e6
end
let biaspct = 100*$biaserr
let ctlelow = $ctlelow*1e6
let ctlehigh = $ctlehigh*1e6
let supplyma = $supply*1e3
let dnlfig = $dnlworst
let inlfig = $inlworst
echo "lsb_ua = $&lsbua"
echo "lsb_err_pct = $&lsberr"
echo "fs_ua = $&fullua"
echo "fs_n_ua = $&fullnua"
echo "side_err_pct = $&sideerr"
echo "off_leak_ua = $&leakmax"
echo "dnl_lsb = $&dnlfig"
echo "inl_lsb = $&inlfig"
echo "monotonic = $monotonic"
echo "ibias_030_ua = $&ctlelow"
echo "ibias_045_ua = $&ctlehigh"
echo "ibias_err_pct = $&biaspct"
echo "supply_ma = $&supplyma"
rusage totalcputime
.endc
.end
