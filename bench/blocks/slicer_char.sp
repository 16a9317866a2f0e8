rx_slicer characterisation: swing, regeneration, aperture, current, delay, slave hand-over and bias draw

.param period=125p cm=0.45

* rx_clkbuf's driver inverter and rx_idac's bias output are sub-cells, not the blocks themselves
.include ../../spice/rx_clkbuf.sp
.include ../../spice/rx_idac.sp

* clock driver, 50 ohm source into two kit inverters
.subckt slicer_char_driver in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3
Nn2 out mid vss vss nmos_lvt l=20n nfin=8
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10
Cmid mid vss {0.15f*wire*cspread}
.ends slicer_char_driver

* one slicer with rx_cml2cmos loads and the wire on its pins, clocked from outside
.subckt slicer_char_slicer inp inn ckt ckr outp outn vdd vddload vss
xdut inp inn ckt ckr ioffp ioffn slbias outp outn vdd vss rx_slicer
* slicer and rx_cml2cmos biases from current sources
Islbias vss slbias {50u/rspread}
Rslbias slbias vss 1Meg
Ibias vss ibias {50u/rspread}
Rbias ibias vss 1Meg
xloadp outp outn qp ibias vddload vss rx_cml2cmos
xloadn outn outp qn ibias vddload vss rx_cml2cmos
Cioffp ioffp vss {1f*wire*cspread}
Cioffn ioffn vss {1f*wire*cspread}
Cslbias slbias vss {1f*wire*cspread}
Coutp outp vss {1f*wire*cspread}
Coutn outn vss {1f*wire*cspread}
Cqp qp vss {1f*wire*cspread}
Cqn qn vss {1f*wire*cspread}
.ends slicer_char_slicer

* one slicer with its own clock drivers
.subckt slicer_char_cell inp inn ckts ckrs outp outn vdd vddck vddload vss
Rckt ckts ckti 50
Rckr ckrs ckri 50
xdrivet ckti ckt vddck vss slicer_char_driver
xdriver ckri ckr vddck vss slicer_char_driver
xslicer inp inn ckt ckr outp outn vdd vddload vss slicer_char_slicer
Cinp inp vss {1f*wire*cspread}
Cinn inn vss {1f*wire*cspread}
Cckt ckt vss {1f*wire*cspread}
Cckr ckr vss {1f*wire*cspread}
.ends slicer_char_cell

* switch clocks of one bank, built from rx_clkbuf's own last two stages
* rx_clkbuf itself has no DC operating point in ngspice, which the loop gain needs, so its
* drivers stand in: the third stage and the ckr and ckt drivers at rx_clkbuf's sizes, with its
* divider and synchroniser inverters as the third stage's other loads.
.subckt slicer_char_clocks ckrs ckts ckr ckt vdd vss
Rckr ckrs ckri 50
Rckt ckts ckti 50
xstager ckri stager vdd vss rx_clkbuf_inv nf=14 pf=28
xstaget ckti staget vdd vss rx_clkbuf_inv nf=14 pf=28
xdriver stager ckr vdd vss rx_clkbuf_inv nf=30 pf=36
xdrivet staget ckt vdd vss rx_clkbuf_inv nf=44 pf=52
xdivider stager divider vdd vss rx_clkbuf_inv nf=4 pf=4
xsync stager sync vdd vss rx_clkbuf_inv nf=2 pf=2
Cstager stager vss {0.15f*wire*cspread}
Cstaget staget vss {0.15f*wire*cspread}
Cckr ckr vss {1f*wire*cspread}
Cckt ckt vss {1f*wire*cspread}
.ends slicer_char_clocks

* supplies, the toggling slicer's own apart from its clock drivers and loads
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vddd vddd 0 {vdd}
Vddck vddck 0 {vdd}
Vddload vddload 0 {vdd}
Vddlane vddlane 0 {vdd}

* switch clocks, master tracks while ckt is high and decides as ckr rises
* The other bank's slicers take them the other way round, half a period later.
Vckt ckts 0 pulse({vdd} 0 62.5p 15p 15p 47.5p {period})
Vckr ckrs 0 pulse(0 {vdd} 62.5p 15p 15p 47.5p {period})

* slicer inputs through the CTLE's output resistance
* rx_ctle's 515 ohm loads and 2600 ohm cross resistor make about 370 ohm a side, and each slicer's
* own clock kick comes back through it. These slicers keep a source each: on one shared node the
* neighbours' kicks, which follow their decisions, moved the +1 mV reference of tau by more than
* its input. The hand-over group below shares its node as the lane does.

* slicer a: +-20 mV, a new sign each period
Vcma cma 0 {cm}
Vap cma sap pulse(10m -10m 115p 12.5p 12.5p 112.5p 250p)
Van cma san pulse(-10m 10m 115p 12.5p 12.5p 112.5p 250p)
Rap sap ap {370*rspread}
Ran san an {370*rspread}
xa ap an ckts ckrs outpa outna vdda vddck vddload 0 slicer_char_cell

* slicer b: steps from -10 mV to +10 mV, 2.5 ps later in each period than in the last
Vcmb cmb 0 {cm}
Vbp cmb sbp pulse(5m -5m 291.75p 12.5p 12.5p 50p 127.5p)
Vbn cmb sbn pulse(-5m 5m 291.75p 12.5p 12.5p 50p 127.5p)
Rbp sbp bp {370*rspread}
Rbn sbn bn {370*rspread}
xb bp bn ckts ckrs outpb outnb vddb vddck vddload 0 slicer_char_cell

* slicers c and d: +1 mV and +10 mV held, for the regeneration time constant
Vcp scp 0 {cm+0.5m}
Vcn scn 0 {cm-0.5m}
Rcp scp cp {370*rspread}
Rcn scn cn {370*rspread}
xc cp cn ckts ckrs outpc outnc vddc vddck vddload 0 slicer_char_cell
Vdp sdp 0 {cm+5m}
Vdn sdn 0 {cm-5m}
Rdp sdp dp {370*rspread}
Rdn sdn dn {370*rspread}
xd dp dn ckts ckrs outpd outnd vddd vddck vddload 0 slicer_char_cell

* slicer e: +8 mV held, the level that marks 10 and 90 % of the aperture
Vep sep 0 {cm+4m}
Ven sen 0 {cm-4m}
Rep sep ep {370*rspread}
Ren sen en {370*rspread}
xe ep en ckts ckrs outpe outne vddd vddck vddload 0 slicer_char_cell

* hand-over group: six slicers on one input as in the lane, three on each bank's clocks
* The input runs at 16 GBd, +-200 mV with runs of held decisions in both banks. Bank A samples
* the even symbols and bank B the odd ones. Slicers 1 and 2 of each bank carry an offset on
* their slave's regeneration pair, set by the control section, and slicers 0 stay at zero.
Vlanecm lanecm 0 {cm}
Vlanep lanesp lanecm pwl(0 0.1 108p 0.1 118p -0.1 170.5p -0.1 180.5p 0.1 358p 0.1 368p -0.1 483p -0.1
+ 493p 0.1 545.5p 0.1 555.5p -0.1 608p -0.1 618p 0.1 670.5p 0.1 680.5p -0.1 795.5p -0.1
+ 805.5p 0.1 858p 0.1 868p -0.1 983p -0.1 993p 0.1 1295.5p 0.1 1305.5p -0.1 1545.5p -0.1
+ 1555.5p 0.1 1608p 0.1 1618p -0.1 1670.5p -0.1 1680.5p 0.1 1858p 0.1 1868p -0.1 1983p -0.1
+ 1993p 0.1 2045.5p 0.1 2055.5p -0.1 2108p -0.1 2118p 0.1 2170.5p 0.1 2180.5p -0.1 2295.5p -0.1
+ 2305.5p 0.1 2358p 0.1 2368p -0.1 2483p -0.1 2493p 0.1 2795.5p 0.1 2805.5p -0.1 3045.5p -0.1
+ 3055.5p 0.1 3108p 0.1 3118p -0.1 3170.5p -0.1 3180.5p 0.1 3358p 0.1 3368p -0.1 3483p -0.1
+ 3493p 0.1)
Elanen lanesn lanecm lanesp lanecm -1
Rlanep lanesp lanep {370*rspread}
Rlanen lanesn lanen {370*rspread}
Clanep lanep 0 {1f*wire*cspread}
Clanen lanen 0 {1f*wire*cspread}
xclocka ckrs ckts cka cka_b vddlane 0 slicer_char_clocks
xclockb ckts ckrs ckb ckb_b vddlane 0 slicer_char_clocks
xha0 lanep lanen cka_b cka outpha0 outnha0 vddlane vddload 0 slicer_char_slicer
xha1 lanep lanen cka_b cka outpha1 outnha1 vddlane vddload 0 slicer_char_slicer
xha2 lanep lanen cka_b cka outpha2 outnha2 vddlane vddload 0 slicer_char_slicer
xhb0 lanep lanen ckb_b ckb outphb0 outnhb0 vddlane vddload 0 slicer_char_slicer
xhb1 lanep lanen ckb_b ckb outphb1 outnhb1 vddlane vddload 0 slicer_char_slicer
xhb2 lanep lanen ckb_b ckb outphb2 outnhb2 vddlane vddload 0 slicer_char_slicer

* latches held at the balance point for the loop gain, regeneration on and off
Vlcm lcm 0 {cm}
Rlinp lcm linp 50
Rlinn lcm linn 50
Rhigh vddd lhigh 1k
Ilbias 0 lbias {50u/rspread}
Rlbias lbias 0 1Meg
xlbias lbias 0 rx_slicer_bias
xon linp linn llow lhigh onp onn ontail lbias vddd 0 rx_slicer_latch
xoff linp linn llow llow offp offn offtail lbias vddd 0 rx_slicer_latch
Rtlow llow 0 1k
Ion onn onp dc 0 ac 1u
Ioff offn offp dc 0 ac 1u
xslon linp linn llow lhigh sonp sonn sontail lbias vddd 0 rx_slicer_slave
xsloff linp linn llow llow soffp soffn sofftail lbias vddd 0 rx_slicer_slave
Ison sonn sonp dc 0 ac 1u
Isoff soffn soffp dc 0 ac 1u

* the same latches biased from one of rx_idac's bias outputs, for its threshold draw
* The reference diode and the cascode bias are copies of rx_idac's, fed with its 50 uA.
Iref vddd iref {50u/rspread}
Nrefdiodetop iref iref refdiodemid 0 nmos_lvt l=20n nfin=8
Nrefdiodebottom refdiodemid iref 0 0 nmos_lvt l=20n nfin=8
Ncasbiassink vcas iref casbiasmid 0 nmos_lvt l=20n nfin=1
Ncasbiassinkbottom casbiasmid iref 0 0 nmos_lvt l=20n nfin=1
Ncasdiode vcas vcas vddd vddd pmos_rvt l=20n nfin=1
xbiasgate iref vcas vbpbias vddd 0 rx_idac_biasgate
xbiasout dbias vbpbias vcas vddd 0 rx_idac_bias
Cdbias dbias 0 {1f*wire*cspread}
xdbias dbias 0 rx_slicer_bias
xdon linp linn llow lhigh donp donn dontail dbias vddd 0 rx_slicer_latch
xdoff linp linn llow llow doffp doffn dofftail dbias vddd 0 rx_slicer_latch
Idon donn donp dc 0 ac 1u
Idoff doffn doffp dc 0 ac 1u
xdslon linp linn llow lhigh dsonp dsonn dsontail dbias vddd 0 rx_slicer_slave
xdsloff linp linn llow llow dsoffp dsoffn dsofftail dbias vddd 0 rx_slicer_slave
Idson dsonn dsonp dc 0 ac 1u
Idsoff dsoffn dsoffp dc 0 ac 1u

.control
set num_threads=1

* loop gain from the differential impedance at the balance point
ac lin 1 1meg 1meg
let zon = real(v(onp)-v(onn))
let zoff = real(v(offp)-v(offn))
let zson = real(v(sonp)-v(sonn))
let zsoff = real(v(soffp)-v(soffn))
let gainmaster = 1 - zoff/zon
let gainslave = 1 - zsoff/zson
let loopgain = min(gainmaster, gainslave)
echo "loop_gain = $&loopgain"
echo "loop_gain_slave = $&gainslave"
let zon = real(v(donp)-v(donn))
let zoff = real(v(doffp)-v(doffn))
let zson = real(v(dsonp)-v(dsonn))
let zsoff = real(v(dsoffp)-v(dsoffn))
let gainbias = min(1 - zoff/zon, 1 - zsoff/zson)
echo "loop_gain_bias_output = $&gainbias"

* the same with -36 mV, three sigma of the specification's draw, on the bias output's source
alter @n.xbiasout.nsource[delvtrand] = -0.036
ac lin 1 1meg 1meg
let zon = real(v(donp)-v(donn))
let zoff = real(v(doffp)-v(doffn))
let zson = real(v(dsonp)-v(dsonn))
let zsoff = real(v(dsoffp)-v(dsoffn))
let gaindraw = min(1 - zoff/zon, 1 - zsoff/zson)
echo "loop_gain_bias_draw = $&gaindraw"
alter @n.xbiasout.nsource[delvtrand] = 0

* hand-over group's offsets for the first transient
let halfoffset = 0.035
alter @n.xha1.xdut.xslave.nregenp[delvtrand] = $&halfoffset
alter @n.xha1.xdut.xslave.nregenn[delvtrand] = -$&halfoffset
alter @n.xha2.xdut.xslave.nregenp[delvtrand] = -$&halfoffset
alter @n.xha2.xdut.xslave.nregenn[delvtrand] = $&halfoffset
alter @n.xhb1.xdut.xslave.nregenp[delvtrand] = $&halfoffset
alter @n.xhb1.xdut.xslave.nregenn[delvtrand] = -$&halfoffset
alter @n.xhb2.xdut.xslave.nregenp[delvtrand] = -$&halfoffset
alter @n.xhb2.xdut.xslave.nregenn[delvtrand] = $&halfoffset

tran 0.5p 3.4n

meas tran vddv avg v(vdda) from=0.5n to=2n > /dev/null
let half = vddv/2

* ckr edge at the pins, 10 to 90 %
let lo = vddv*0.1
let hi = vddv*0.9
meas tran ck10 when v(xa.ckr)=$&lo rise=3 > /dev/null
meas tran ck90 when v(xa.ckr)=$&hi rise=3 > /dev/null
let clockedge = (ck90-ck10)*1e12
echo "clock_rise_ps = $&clockedge"

* the hand-over group's switch clocks, slowest 10-90 % edge of cka and cka_b
let laneedge = 0
foreach clock cka cka_b
  meas tran up10 when v($clock)=$&lo rise=3 > /dev/null
  meas tran up90 when v($clock)=$&hi rise=3 > /dev/null
  meas tran down90 when v($clock)=$&hi fall=3 > /dev/null
  meas tran down10 when v($clock)=$&lo fall=3 > /dev/null
  let laneedge = max(laneedge, max(up90-up10, down10-down90)*1e12)
end
echo "lane_clock_edge_ps = $&laneedge"

* swing, common mode and clock to output delay on slicer a, periods 4 to 7
let vo = v(outpa)-v(outna)
let worstswing = 10
let worstdelay = 0
let k = 4
while k < 8
  let kk = k + 1
  meas tran edge when v(xa.ckr)=$&half rise=$&kk > /dev/null
  meas tran cross when vo=0 cross=1 from=$&edge > /dev/null
  let delay = (cross-edge)*1e12
  let worstdelay = max(worstdelay, delay)
  let tlate = edge + 100p
  meas tran vlate find vo at=$&tlate > /dev/null
  let tnext = edge + 225p
  meas tran vnext find vo at=$&tnext > /dev/null
  let swing = abs(vlate - vnext)
  let worstswing = min(worstswing, swing)
  let k = k + 1
end
echo "swing_vppd = $&worstswing"
echo "delay_ps = $&worstdelay"

* slave outputs above vdd in the hand-over group, held and toggled +-200 mV decisions
* Anything above vdd is charge from the switch hand-over, 0 when both outputs stay below it.
let slavepeak = 0
foreach node outpha0 outnha0 outphb0 outnhb0
  meas tran peak max v($node) from=0.5n to=3.3n > /dev/null
  let slavepeak = max(slavepeak, (peak - vddv)*1000)
end
echo "slave_peak_mv = $&slavepeak"

let outmid = (v(outpa)+v(outna))/2
meas tran outcm avg outmid from=0.5n to=2n > /dev/null
echo "out_cm_v = $&outcm"

* mean supply current over twelve periods
meas tran isupply avg i(vdda) from=0.5n to=2n > /dev/null
let currentma = -isupply*1e3
echo "current_ma = $&currentma"

* regeneration time constant from the master's delay to 100 mV at +1 and +10 mV
* The ratio of the two starting differences is read at the ckr edge rather than taken as 10,
* because through 370 ohm each slicer's own clock kick moves its input by a fraction of a mV.
let vmc = v(xc.xslicer.xdut.masterp)-v(xc.xslicer.xdut.mastern)
let vmd = v(xd.xslicer.xdut.masterp)-v(xd.xslicer.xdut.mastern)
meas tran edge when v(xc.ckr)=$&half rise=12 > /dev/null
meas tran tone when vmc=0.1 rise=1 from=$&edge > /dev/null
meas tran tten when vmd=0.1 rise=1 from=$&edge > /dev/null
meas tran startc find vmc at=$&edge > /dev/null
meas tran startd find vmd at=$&edge > /dev/null
let startratio = startd/startc
echo "tau_start_ratio = $&startratio"
if startc > 0
  if startratio > 1
    let taups = (tone-tten)/ln(startratio)*1e12
    echo "tau_ps = $&taups"
  end
end

* aperture: slicer b's step timing against its master at the time slicer e reaches 100 mV
let vmb = v(xb.xslicer.xdut.masterp)-v(xb.xslicer.xdut.mastern)
let vbin = v(bp)-v(bn)
let vme = v(xe.xslicer.xdut.masterp)-v(xe.xslicer.xdut.mastern)
meas tran edge when v(xe.ckr)=$&half rise=12 > /dev/null
meas tran tref when vme=0.1 rise=1 from=$&edge > /dev/null
let lookafter = tref - edge
let stepat = vector(24)
let upper = vector(24)
let lower = vector(24)
let j = 0
while j < 24
  let kk = j + 3
  let jj = j + 1
  meas tran edge when v(xb.ckr)=$&half rise=$&kk > /dev/null
  meas tran step when vbin=0 rise=$&jj > /dev/null
  let tlook = edge + lookafter
  meas tran vlook find vmb at=$&tlook > /dev/null
  let stepat[j] = step - edge
  let upper[j] = vlook - 0.1
  let lower[j] = -vlook - 0.1
  let j = j + 1
end
let t90 = 1
let t10 = 1
let j = 0
while j < 23
  let a = upper[j]
  let b = upper[j+1]
  let sa = stepat[j]
  let sb = stepat[j+1]
  if a >= 0
    if b < 0
      let t90 = sa + (sb-sa)*a/(a-b)
    end
  end
  let a = lower[j]
  let b = lower[j+1]
  if a < 0
    if b >= 0
      let t10 = sa + (sb-sa)*a/(a-b)
    end
  end
  let j = j + 1
end
* The 10 ps input edge widens the measured window, and is taken out in quadrature.
if t90 < 1
  if t10 < 1
    let apertureraw = (t10-t90)*1e12
    let apertureps = sqrt(apertureraw^2 - 100)
    echo "aperture_raw_ps = $&apertureraw"
    echo "aperture_ps = $&apertureps"
  end
end

* hand-over margin
* A decision counts as wrong when the slave's output, 110 ps after its bank's ckr edge, has the
* wrong sign or less than 0.1 V. Bank A's samples 2 to 7 and bank B's 2 to 6 are read (held
* runs and toggles of both), the first two are left to the start-up. The first transient has
* 70 mV on slicers 1 and 2 of each bank, then the offset is bisected between the last right
* and the first wrong value, down to 8 mV, on shorter transients.
set halfv = "$&half"
* Each transient makes a new plot, so the search carries its state in shell variables.
set lowest = 0
set highest = 0.2
set offset = 0.07
set zeroerrors = 0
let pass = 0
while pass < 5
  let errors = 0
  let zeroerrors = $zeroerrors
  let banka = vector(8)
  let banka[2] = 1
  let banka[3] = -1
  let banka[4] = -1
  let banka[5] = -1
  let banka[6] = 1
  let banka[7] = -1
  let bankb = vector(8)
  let bankb[2] = -1
  let bankb[3] = 1
  let bankb[4] = 1
  let bankb[5] = -1
  let bankb[6] = -1
  let vha0 = v(outpha0)-v(outnha0)
  let vha1 = v(outpha1)-v(outnha1)
  let vha2 = v(outpha2)-v(outnha2)
  let vhb0 = v(outphb0)-v(outnhb0)
  let vhb1 = v(outphb1)-v(outnhb1)
  let vhb2 = v(outphb2)-v(outnhb2)
  let k = 2
  while k < 8
    let kk = k + 1
    meas tran edge when v(cka)=$halfv rise=$&kk > /dev/null
    let tread = edge + 110p
    let want = banka[k]
    meas tran read0 find vha0 at=$&tread > /dev/null
    meas tran read1 find vha1 at=$&tread > /dev/null
    meas tran read2 find vha2 at=$&tread > /dev/null
    if read0*want < 0.1
      let zeroerrors = zeroerrors + 1
    end
    if read1*want < 0.1
      let errors = errors + 1
    end
    if read2*want < 0.1
      let errors = errors + 1
    end
    if k < 7
      meas tran edge when v(ckb)=$halfv rise=$&kk > /dev/null
      let tread = edge + 110p
      let want = bankb[k]
      meas tran read0 find vhb0 at=$&tread > /dev/null
      meas tran read1 find vhb1 at=$&tread > /dev/null
      meas tran read2 find vhb2 at=$&tread > /dev/null
      if read0*want < 0.1
        let zeroerrors = zeroerrors + 1
      end
      if read1*want < 0.1
        let errors = errors + 1
      end
      if read2*want < 0.1
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  set zeroerrors = "$&zeroerrors"
  if errors > 0
    set highest = $offset
  else
    set lowest = $offset
  end
  let handover = ($lowest + $highest)/2
  set offset = "$&handover"
  let pass = pass + 1
  set passes = "$&pass"
  if pass < 5
    let halfoffset = handover/2
    alter @n.xha1.xdut.xslave.nregenp[delvtrand] = $&halfoffset
    alter @n.xha1.xdut.xslave.nregenn[delvtrand] = -$&halfoffset
    alter @n.xha2.xdut.xslave.nregenp[delvtrand] = -$&halfoffset
    alter @n.xha2.xdut.xslave.nregenn[delvtrand] = $&halfoffset
    alter @n.xhb1.xdut.xslave.nregenp[delvtrand] = $&halfoffset
    alter @n.xhb1.xdut.xslave.nregenn[delvtrand] = -$&halfoffset
    alter @n.xhb2.xdut.xslave.nregenp[delvtrand] = -$&halfoffset
    alter @n.xhb2.xdut.xslave.nregenn[delvtrand] = $&halfoffset
    tran 0.5p 1.1n
  end
  let pass = $passes
end
* A slicer without offset that decides wrong leaves no margin to speak of.
let handovermv = $lowest*1000
if $zeroerrors > 0
  let handovermv = 0
end
echo "slave_handover_mv = $&handovermv"

rusage totalcputime
.endc
.end
