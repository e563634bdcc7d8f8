.subckt tia inp inn outp outn vcm ib_tia vdd vss
xamp inp inn outp outn cms vcm ib_tia vdd vss tia_amp
xnet inp inn outp outn cms vss tia_net
.ends tia
