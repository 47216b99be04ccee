* bias: reference mirror, DAC gate line and gm replica of the input pair
.subckt bias vdd vss iref vb vbn
XMBN iref iref vss vss sg13_lv_nmos w=20u l=2u ng=4 ; 0.1 V overdrive at 20 uA, four fingers of the DAC unit's six
XRF iref vbn vss rsil w=0.5u l=35u b=3 ; about 2 kohm, carries no DC current
XCF vbn vss cap_cmim w=25u l=25u ; about 0.9 pF, with RF keeps DAC tail kickback off the reference diode
XMS pgate vbn vss vss sg13_lv_nmos w=20u l=2u ng=4 ; copy of MBN, feeds the PMOS mirror
XMPD pgate pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; 5 um fingers, 0.18 V saturation voltage leaves headroom at 1.08 V
XMPR vb pgate vdd vdd sg13_lv_pmos w=65u l=1u ng=13 ; 13 fingers of MPD, about 73 uA, which sets 13.3 mS in the pair
XMR vb vb rep_source vss sg13_lv_nmos w=2u l=0.13u ng=1 ; one finger of M1, the pair runs 23x, not 20x, because its drain sits near vdd
XRR rep_source vss vss rsil w=1u l=41.75u ; 296 ohm, 20 x the source coil resistance
XCB vb vss cap_cmim w=45u l=45u ; about 3 pF, AC ground for the pair gates at 1.96 GHz
.ends
