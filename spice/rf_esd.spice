* the ip holds no vdd to vss clamp. the kit's nmoscl clamps are gate-grounded and their models hold
* no snapback, so the discharge from vdd to vss is left to the soc's rc-triggered supply clamp, a
* condition of integration
.subckt rf_esd rfin vdd vss
xdvdd vdd rfin vss diodevdd_2kv ; carries zaps above vdd, 22 fF at rfin's 0 V, half the 4 kV diode's
xdvss vdd rfin vss diodevss_2kv ; carries zaps below vss, 33 fF at 0 V, half the 4 kV diode's
.ends rf_esd
