* the small lna cell with a second cap on lna_outp, to vdd, so that the tank returns to both supplies
.subckt lna rfin lna_outp lna_outn ib_lna trim2 trim1 trim0 vdd vss
X0 x1 g1 rfin__s1 vss__t1 sg13_lv_nmos w=4.25u l=0.13u
X1 rfin__s2 g1 x1__d2 vss__t1 sg13_lv_nmos w=4.25u l=0.13u
X2 rfin__s2 vss__t2 rfin__s3 vss__t1 sg13_lv_nmos w=4.25u l=0.13u
X3 g2__c rfin__c cap_cmim l=52u w=52u
X4 x2 g2 vss__t3 vss__t1 sg13_lv_nmos w=5.125u l=0.13u
X5 x2__b g2__f vss__t3 vss__t1 sg13_lv_nmos w=5.125u l=0.13u
X6 ib_lna g1__r vss__t1 rppd l=15u w=0.5u b=0
X7 ib_lna__b g2__r vss__t1 rppd l=4u w=0.5u b=0
X8 vdd g3__r vss__t1 rppd l=4u w=0.5u b=0
X9 vdd__b g4__r vss__t1 rppd l=4u w=0.5u b=0
X10 lna_outp__d g3 x1 vss__t1 sg13_lv_nmos w=5u l=0.13u
X11 x2 g4 lna_outn__d vss__t1 sg13_lv_nmos w=5.125u l=0.13u
X12 lna_outp__c vss__cp cap_cmim l=20.19u w=20.19u
X13 lna_outn__c vdd__cn cap_cmim l=29.78u w=29.78u
X14 lna_outp__t node__a cap_cmim l=5.24u w=5.24u
X15 node__a trim0 vss__t1 vss__t1 sg13_lv_nmos w=10u l=0.13u
X16 vdd__d vss__d cap_cmim l=52u w=52u
X17 g1__k x2__k cap_cmim l=25.5u w=25.5u
X18 lna_outp__e vdd__ep cap_cmim l=13.1u w=13.1u
* rfin: 1 ohm, then 2 ohm to each of the two sources, 3 ohm to cin
Rw0 rfin rfin__m 1
Rw1 rfin__m rfin__s1 2
Rw2 rfin__m rfin__s2 2
Rw3 rfin__s2 rfin__s3 4
Rw4 rfin rfin__c 3
* g1: a bridge, 57/39 ohm
Rw5 g1__r g1__p 1
Rw6 g1__r g1__q 2
Rw7 g1__p g1 2
Rw8 g1__q g1 1
Rw9 g1__p g1__q 5
Rw34 g1 g1__k 4
* g2: 10 ohm to each gate node
Rw10 g2__r g2 10
Rw11 g2__r g2__f 10
Rw12 g2 g2__f 100
Rw13 g2 g2__c 1
Rw14 g3__r g3 7
Rw15 g4__r g4 8
Rw16 lna_outp lna_outp__d 1.5
Rw17 lna_outp lna_outp__c 0.5
Rw18 lna_outp lna_outp__t 2
Rw19 lna_outn lna_outn__d 3
Rw20 lna_outn lna_outn__d 3
Rw21 lna_outn lna_outn__c 0.25
Rw22 vss vss__cp 4
Rw23 vss vss__t1 1
Rw24 vss__t1 vss__t2 1
Rw25 vss__t1 vss__t3 1
Rw26 vss vss__d 1
Rw27 vdd vdd__cn 6
Rw28 vdd vdd__b 1
Rw29 vdd vdd__d 1
Rw30 ib_lna ib_lna__b 1
Rw31 x1 x1__d2 1
Rw32 x2 x2__b 1
Rw35 x2 x2__k 1
Rw33 node node__a 1
Rw36 lna_outp lna_outp__e 1
Rw37 vdd vdd__ep 2
Cw0 g1__p g3 1e-16
Cw1 lna_outp__c lna_outn__c 2e-17
Rfloat0 trim1 0 1e15
Rfloat1 trim2 0 1e15
.ends lna
