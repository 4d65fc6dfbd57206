.subckt cmkeep outp outn vcm cmc vbn avdd vss
*@ in outp outn vcm vbn
*@ out cmc

* A continuous-time common-mode loop beside the switched-capacitor CMFB, which gives cmc a
* dc level while the clock rests. Each output is compared with vcm in its own pair, so a
* differential output moves the two pairs' currents oppositely and cancels. An eighth of
* the difference of the pairs' currents goes into cmc, 0.4 to 0.7 uS against the refresh's
* 2.2 uS, so the switched-capacitor loop still sets the held common mode while it runs.
Mkas ks outp ta vss sg13_lv_nmos w=0.5u l=5u ng=1 $ outp against vcm; long for matching, as the pairs cancel a difference even where each saturates
Mkar kr vcm ta vss sg13_lv_nmos w=0.5u l=5u ng=1 $ vcm side of the outp pair
Mkbs ks outn tb vss sg13_lv_nmos w=0.5u l=5u ng=1 $ outn against vcm, matched to Mkas
Mkbr kr vcm tb vss sg13_lv_nmos w=0.5u l=5u ng=1 $ vcm side of the outn pair
Mkta ta vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ tail of the outp pair, about 0.4 uA from vbn; long for matching and output resistance
Mktb tb vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ tail of the outn pair, matched to Mkta

* output mirrors: an eighth of each side, from diodes of eight fingers of the output's own width
Mkds ks ks avdd avdd sg13_lv_pmos w=8u l=1u ng=8 $ sense diode, eight fingers of Mkm's width so the ratio holds at every corner
Mkm cmc ks avdd avdd sg13_lv_pmos w=1u l=1u ng=1 $ an eighth of the sense current into cmc
Mkdr kr kr avdd avdd sg13_lv_pmos w=8u l=1u ng=8 $ reference diode, as Mkds
Mkc kd kr avdd avdd sg13_lv_pmos w=7u l=1u ng=7 $ copies the reference current; a finger short, for the extra vds of Mkc and Mkn over their diodes
Mknd kd kd vss vss sg13_lv_nmos w=4u l=1u ng=8 $ turns it round, eight fingers of Mkn's width
Mkn cmc kd vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ sinks an eighth of the reference current from cmc
.ends
