coquina-rx lna_match, input reflection of the lna core alone at every trim code
.include spice/gm.spice
.include spice/rf_esd.spice

.param code=3

* supply through the bond
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_bond 0.3
lsupply vdd_bond vdd 1n
lground vss 0 0.1n

vrf rf_source 0 dc 0 ac 1
rrf rf_source rfin 50

* lumped inductors off the drawn core, as in rx_core
xls rfin vss inductor l=2.5n
xlp vdd lna_outp inductor l=1.05n
xln vdd lna_outn inductor l=0.525n

* port protection, wire and pad, as in rx_core
xesd rfin vdd vss rf_esd
xwire_rfin rfin vss cparasitic c=30f
xpad_rfin rfin vss cparasitic c=30.7f ; 80 by 80 um rf pad on topmetal2 alone, 20.7 fF of area and 10.0 fF of fringe to substrate

* bias currents from sources with 1 meg and 1 pf
ilna vss ib_lna 100u
rlna ib_lna vss 1meg
clna ib_lna vss 1p
igm vss ib_gm 100u
rgm ib_gm vss 1meg
cgm ib_gm vss 1p

* trim2 is the msb, each pin driven to the ip's own vss or vdd
etrim2 trim2_source vss vdd vss {floor(code/4)}
etrim1 trim1_source vss vdd vss {floor(code/2)-2*floor(code/4)}
etrim0 trim0_source vss vdd vss {code-2*floor(code/2)}
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xdut rfin lna_outp lna_outn ib_lna trim2 trim1 trim0 vdd vss lna

* gm stage as the load, each output into about 50 ohm as an on switch of the running quad
xload lna_outp lna_outn gm_outp gm_outn ib_gm vdd vss gm
xrquadp gm_outp vss vss rppd w=10u l=2u
xrquadn gm_outn vss vss rppd w=10u l=2u

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac lin 21 4.9g 5.1g
  let source = v(rf_source)
  let port = v(rfin)
  wrdata lna_match_code{$code}.dat source port
end
.endc
.end
