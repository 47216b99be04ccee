* dac: 3-bit binary sink for the qcell tail, 35 uA a step, code 0 off
.subckt dac tail vbn d2 d1 d0 vdd vss
* unit sinks, matched, placed as one common-centroid row 2 1 2 0 2 1 2 by bit
XMU2A drain2 vbn vss vss sg13_lv_nmos w=30u l=2u ng=6 ; unit, 35 uA at 0.1 V overdrive, 5 um fingers as the bias diode
XMU2B drain2 vbn vss vss sg13_lv_nmos w=30u l=2u ng=6 ; unit, matched to MU2A
XMU2C drain2 vbn vss vss sg13_lv_nmos w=30u l=2u ng=6 ; unit, matched to MU2A
XMU2D drain2 vbn vss vss sg13_lv_nmos w=30u l=2u ng=6 ; unit, matched to MU2A
XMU1A drain1 vbn vss vss sg13_lv_nmos w=30u l=2u ng=6 ; unit, matched to MU2A
XMU1B drain1 vbn vss vss sg13_lv_nmos w=30u l=2u ng=6 ; unit, matched to MU2A
XMU0A drain0 vbn vss vss sg13_lv_nmos w=30u l=2u ng=6 ; unit, matched to MU2A, centre of the row

* group switches
XMS2 tail gate2 drain2 vss sg13_lv_nmos w=32u l=0.13u ng=16 ; 4 fingers a unit, so every group drops the same 15 mV
XMS1 tail gate1 drain1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; half of MS2
XMS0 tail gate0 drain0 vss sg13_lv_nmos w=8u l=0.13u ng=4 ; quarter of MS2

* bit 2 buffer
XMN2A d2_n d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small pin load
XMP2A d2_n d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the NMOS for a centred trip point
XMN2B gate2 d2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static gate, size is not critical
XMP2B gate2 d2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; pulls the switch gate to vdd

* bit 1 buffer
XMN1A d1_n d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 2
XMP1A d1_n d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 2
XMN1B gate1 d1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 2
XMP1B gate1 d1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 2

* bit 0 buffer
XMN0A d0_n d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 2
XMP0A d0_n d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 2
XMN0B gate0 d0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 2
XMP0B gate0 d0_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 2
.ends
