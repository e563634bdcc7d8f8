* rx_core held with the lop switches on, as the gm stage sees the running quad

.param code=3

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

vlop lop_source 0 0.5
vlon lon_source 0 0.5
rlop lop_source lop 50
rlon lon_source lon 50
vgate_p vb_lop vb_lo 0.35
vgate_n vb_lo vb_lon 0.35

iref 0 ibias 100u
rref ibias 0 1meg
cref ibias 0 1p

* trim2 is the msb
vtrim2 trim2_source 0 {vdd*floor(code/4)}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xdut rfin lop lon ibias trim2 trim1 trim0 outp outn vb_lo vb_lop vb_lon vdd 0 rx_core

* baseband stage
xrload outp outn 0 rppd w=1u l=38.65u
xcloadp outp 0 cap_cmim w=25.8u l=25.8u
xcloadn outn 0 cap_cmim w=25.8u l=25.8u
