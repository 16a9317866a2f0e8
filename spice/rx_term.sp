* rx_term: split 100 ohm termination with a mid-tap for the CTLE
.subckt rx_term padp padn tapp tapn vcm vdd vss

* pad and ESD
Cpadp padp vss {150f*cspread}
Cpadn padn vss {150f*cspread}

* split legs, taps 6 dB below the pads
Rpadp padp tapp {25*rspread}
Rtapp tapp vcm {25*rspread}
Rpadn padn tapn {25*rspread}
Rtapn tapn vcm {25*rspread}

* centre tap bias
* The diode in the divider makes vcm fall about 0.3 mV/K, like the V_GS of the
* CTLE input pair, so the CTLE source nodes stay put from -5 C to 105 C.
* 250 fins keep the diode deep in weak inversion for the larger slope.
Rcmtop vdd vcm {6.8k*rspread}
Ncmdiode vcm vcm cmlow vss nmos_lvt l=20n nfin=250
Rcmbot cmlow vss {3.5k*rspread}
Ccm vcm vss {2p*cspread}

* local wiring
Cwcmlow cmlow vss {0.15f*wire*cspread}

.ends rx_term
