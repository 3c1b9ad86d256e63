* rx_integrator: switched-tail integrator with precharge
.subckt rx_integrator inp inn outp outn int pre vbn vdd vss
* junction areas from w and ng in the kit model (as, ad = 0)

* input pair, inp discharges outn
* 18 uA/um, gm/ID 10 (tables/gmid_nmos_tt.csv, l 0.13): a common-mode drop of
* only 0.2 V; gm/C is 6.3 per ns at tt for small inputs on the drawn slicer
* (integrator rate of the model tables of d589cf7), 3.1 per ns at 457 mV
xm1 outn inp tail vss sg13_lv_nmos w=5u l=0.13u ng=4
xm2 outp inn tail vss sg13_lv_nmos w=5u l=0.13u ng=4
* dummies at both ends of the pair, off
xmd tail vss tail vss sg13_lv_nmos w=2.5u l=0.13u ng=2

* tail switch and source, two bias units, 180 uA while int is high
xms tail int sink vss sg13_lv_nmos w=3u l=0.13u ng=2
xmt sink vbn vss vss sg13_lv_nmos w=8u l=0.26u ng=4

* precharge and equaliser, on while pre is low
* both outputs within 2 mV of vdd 200 to 500 ps after pre falls, at ss
xmpp outp pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmpn outn pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmeq outp pre outn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* integrating capacitors, 63 fF on each output; the drawn held node adds
* 24.4 fF of wire (Magic, d589cf7) to the drains and the StrongARM's gates
xcp outp vss cap_cmim w=6.5u l=6.5u
xcn outn vss cap_cmim w=6.5u l=6.5u

.ends rx_integrator
