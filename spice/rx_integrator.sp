* rx_integrator: switched-tail integrator with precharge
.subckt rx_integrator inp inn outp outn int pre vbn vdd vss
* junction areas from w and ng in the kit model (as, ad = 0)

* input pair, inp discharges outn
* four times the area of 5u/0.13u: 8.2 mV rms of held offset against 15.7
* (48 mismatch samples at tt, fingers drawn apart)
* 9 uA/um, gm/ID 12 (tables/gmid_nmos_tt.csv, l 0.25)
xm1 outn inp tail vss sg13_lv_nmos w=10u l=0.26u ng=8
xm2 outp inn tail vss sg13_lv_nmos w=10u l=0.26u ng=8
* dummies at both ends of the pair, off
xmd tail vss tail vss sg13_lv_nmos w=2.5u l=0.26u ng=2

* tail switch and source, two bias units, 180 uA while int is high
xms tail int sink vss sg13_lv_nmos w=3u l=0.13u ng=2
xmt sink vbn vss vss sg13_lv_nmos w=8u l=0.26u ng=4

* precharge and equaliser, on while pre is low
* both outputs within 2 mV of vdd 200 to 500 ps after pre falls, at ss
xmpp outp pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmpn outn pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmeq outp pre outn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* integrating capacitors, 75 fF on each output
* the larger pair's gm (gm/ID 12 against 10) and drains took the held gain
* from the preamplifier output from 2.62 to 2.99 with 6.5u plates; 7.3u
* gave 2.52 (coarse-code sweep, schematic, tt)
xcp outp vss cap_cmim w=7.1u l=7.1u
xcn outn vss cap_cmim w=7.1u l=7.1u

.ends rx_integrator
