* rx_preamp: resistively loaded receive preamplifier
.subckt rx_preamp inp inn outp outn vbn vcm coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss
* junction areas from w and ng in the kit model (as, ad = 0)

* input common mode from vcm, 2 x 39 kohm across the floating coil
xrbp vcm inp vss rhigh w=0.5u l=12u b=0
xrbn vcm inn vss rhigh w=0.5u l=12u b=0

* coil damping, 184 ohm
* the coil and its port capacitance ring near 8 GHz with a Q near 5; after
* clipping, the ring's later lobes cancel most of the held signal
xrd inp inn vss rppd w=2u l=1.15u b=0

* input pair, inp pulls outn down
* 10 uA/um, gm/ID 12 (tables/gmid_nmos_tt.csv, l 0.13): gain 2.5, clip 0.47 V
xm1 outn inp tail vss sg13_lv_nmos w=100u l=0.13u ng=20
xm2 outp inn tail vss sg13_lv_nmos w=100u l=0.13u ng=20

* tail, 24 bias units, 2 mA at tt with 0.19 V across it
xmt tail vbn vss vss sg13_lv_nmos w=96u l=0.26u ng=48

* loads, 238 ohm: the tail current sets a clip of 0.47 V differential
xrlp vdd outp vss rppd w=4u l=3.4u b=0
xrln vdd outn vss rppd w=4u l=3.4u b=0

* bandwidth limit, 80 fF across the outputs: 3.2 GHz at tt, 2.7 at ss
* spreads each received lobe so that neither the clip nor the integrator
* pair saturates on it
xcd outp outn cap_cmim w=7.3u l=7.3u

* coarse offset DAC, sign-magnitude, coarse4 the sign
* each bit has two equal halves: at 0 one half feeds each load, at 1 both
* feed outp (positive code, threshold up) or outn, so the total current
* into the loads, and the output common mode, never move with the code
* half a = outn iff bit and sign, else outp
* half b = outp iff bit and not sign, else outn
* units 1.2u/1u from vbn, about 17 uA at tt (twice the 8.4 uA of 0.6u
* units); l 1 for matching; 0.6u units gave +-47 mV at ss against the fine
* trim's +-43 (model tables), too little to take a shared offset that the
* fine trim cannot
* switches scale with their units
* at code 0 one half runs through one switch and the other through two:
* with 0.6u units code 0 sat 0.38 mV off at the outputs at tt
xsgn coarse4_b coarse4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsgp coarse4_b coarse4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* bit 0, 1 unit a half
xi0n coarse0_b coarse0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi0p coarse0_b coarse0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsa0 sa0 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=1
xan0 outn coarse0 ja0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xas0 ja0 coarse4 sa0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xap0 outp coarse0_b sa0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xaq0 outp coarse4_b sa0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xsb0 sb0 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=1
xbp0 outp coarse0 jb0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xbs0 jb0 coarse4_b sb0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xbn0 outn coarse0_b sb0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xbq0 outn coarse4 sb0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
* bit 1, 2 units a half
xi1n coarse1_b coarse1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p coarse1_b coarse1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsa1 sa1 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=2
xan1 outn coarse1 ja1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xas1 ja1 coarse4 sa1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xap1 outp coarse1_b sa1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xaq1 outp coarse4_b sa1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xsb1 sb1 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=2
xbp1 outp coarse1 jb1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xbs1 jb1 coarse4_b sb1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xbn1 outn coarse1_b sb1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xbq1 outn coarse4 sb1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
* bit 2, 4 units a half
xi2n coarse2_b coarse2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p coarse2_b coarse2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsa2 sa2 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=4
xan2 outn coarse2 ja2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xas2 ja2 coarse4 sa2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xap2 outp coarse2_b sa2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xaq2 outp coarse4_b sa2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xsb2 sb2 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=4
xbp2 outp coarse2 jb2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xbs2 jb2 coarse4_b sb2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xbn2 outn coarse2_b sb2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xbq2 outn coarse4 sb2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
* bit 3, 8 units a half
xi3n coarse3_b coarse3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p coarse3_b coarse3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsa3 sa3 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=8
xan3 outn coarse3 ja3 vss sg13_lv_nmos w=4.0u l=0.13u ng=1
xas3 ja3 coarse4 sa3 vss sg13_lv_nmos w=4.0u l=0.13u ng=1
xap3 outp coarse3_b sa3 vss sg13_lv_nmos w=4.0u l=0.13u ng=1
xaq3 outp coarse4_b sa3 vss sg13_lv_nmos w=4.0u l=0.13u ng=1
xsb3 sb3 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=8
xbp3 outp coarse3 jb3 vss sg13_lv_nmos w=4.0u l=0.13u ng=1
xbs3 jb3 coarse4_b sb3 vss sg13_lv_nmos w=4.0u l=0.13u ng=1
xbn3 outn coarse3_b sb3 vss sg13_lv_nmos w=4.0u l=0.13u ng=1
xbq3 outn coarse4 sb3 vss sg13_lv_nmos w=4.0u l=0.13u ng=1

* wire loads
xwp outp vss cparasitic c=10f
xwn outn vss cparasitic c=10f
xwt tail vss cparasitic c=10f
.ends rx_preamp
