.subckt tia_net inp inn outp outn cms vss

* feedback, 880 ohm and 8.6 pF for a pole at 21 MHz. Rf is raised for gain, which costs no
* current and lowers the feedback factor, so the loop keeps its margins.
xrfp inp outp vss rppd w=4u l=13.5u
xrfn inn outn vss rppd w=4u l=13.5u
xcfp1 inp outp cap_cmim w=53.5u l=53.5u
xcfp2 inp outp cap_cmim w=53.5u l=53.5u
xcfn1 inn outn cap_cmim w=53.5u l=53.5u
xcfn2 inn outn cap_cmim w=53.5u l=53.5u

* 2 pF input shunt, 16 ohm at 5 GHz, sets the loop's feedback factor near 0.8
xcip inp vss cap_cmim w=36.5u l=36.5u
xcin inn vss cap_cmim w=36.5u l=36.5u

* common-mode sense, 20 kohm a side against the 10 kohm baseband load
xrsp outp cms vss rppd w=0.5u l=40u
xrsn outn cms vss rppd w=0.5u l=40u
* 0.25 pF across each sense resistor cancels the pole of the cmfb gate load
xcsp outp cms cap_cmim w=12.9u l=12.9u
xcsn outn cms cap_cmim w=12.9u l=12.9u

* wire loads
xwire_cms cms vss cparasitic c=5f
.ends tia_net
