* rx_term: split 100 ohm termination with a mid-tap for the CTLE
.subckt rx_term padp padn tapp tapn vcm vdd vss

* pad and ESD
Cpadp padp vss {150f*cspread} ; estimated, per side
Cpadn padn vss {150f*cspread}

* split legs, taps 6 dB below the pads
Rpadp padp tapp {25*rspread} ; half of each 50 ohm leg
Rtapp tapp vcm {25*rspread}
Rpadn padn tapn {25*rspread}
Rtapn tapn vcm {25*rspread}

* centre tap bias
* The diode in the divider makes vcm fall about 0.3 mV/K, like the V_GS of the
* CTLE input pair, so the CTLE source nodes stay put from -5 C to 105 C.
Rcmtop vdd vcm {6.8k*rspread} ; with the diode and Rcmbot, vcm near 0.53 vdd at tt for 48 uA
Ncmdiode vcm vcm cmlow vss nmos_lvt l=20n nfin=250 ; deep in weak inversion for the larger slope
Rcmbot cmlow vss {3.5k*rspread} ; sets the diode's share of vcm
Ccm vcm vss {2p*cspread} ; 10 ohm at 8 GHz, so the taps' centre stays put under common-mode steps at the pads

* local wiring
Cwcmlow cmlow vss {0.15f*wire*cspread}

.ends rx_term
