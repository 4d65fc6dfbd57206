.subckt bias iref vcmi vbp vbn vcp vcn avdd vss
*@ in iref
*@ out vcmi vbp vbn vcp vcn

* nmos reference
Mref iref vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 20 uA at 4 uA/um, density of every vbn sink
Mhelp avdd iref vbn vss sg13_lv_nmos w=2u l=0.5u ng=1 $ follower closes the reference loop and drives the vbn gates
Mbleed vbn vbn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ a few uA keep the follower on
Cdvbn vbn vss cap_cmim w=20u l=20u $ 0.6 pF holds vbn against gate kickback

* pmos reference
Mnbp vbp vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 20 uA into the vbp diode
Mbp vbp vbp avdd avdd sg13_lv_pmos w=20u l=0.5u ng=2 $ 1 uA/um, density of every vbp source
Cdvbp vbp avdd cap_cmim w=20u l=20u $ referred to avdd so ripple reaches source and gate alike

* cascode gate biases
Mpcn vcn vbp avdd avdd sg13_lv_pmos w=10u l=0.5u ng=1 $ 10 uA
Mcn vcn vcn vss vss sg13_lv_nmos w=0.6u l=1u ng=1 $ narrow diode keeps the folding node at 0.13 to 0.26 V, sinks saturated hot
Cdvcn vcn vss cap_cmim w=14u l=14u $ 0.3 pF
Mncp vcp vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ 10 uA
Mcp vcp vcp avdd avdd sg13_lv_pmos w=2u l=1u ng=1 $ low-density diode sets the folded node near avdd - 0.15 V
Cdvcp vcp avdd cap_cmim w=14u l=14u $ 0.3 pF to avdd

* top-plate level replica
Mncmi vcmi vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 20 uA
Mcmi vcmi vcmi vcmt avdd sg13_lv_pmos w=12u l=0.2u ng=2 $ input-pair density, so vcmi + vsg tracks the tail node
Rhead avdd vcmt vss rppd w=0.5u l=19u $ about 10 kohm, 0.2 V of tail headroom at 20 uA

* wire loads
Cwvbp vbp vss cparasitic C=20f $ bias lines run the length of the amplifier
Cwvbn vbn vss cparasitic C=20f
Cwvcp vcp vss cparasitic C=20f
Cwvcn vcn vss cparasitic C=20f
Cwvcmi vcmi vss cparasitic C=20f
.ends
