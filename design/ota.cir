.subckt ota xp xn outp outn p1 p1b p2 p2b vcm cmc vbp vbn vcp vcn avdd vss
*@ in xp xn p1 p1b p2 p2b vcm vbp vbn vcp vcn
*@ out outp outn

* main folded cascode
Mtail ts vbp avdd avdd sg13_lv_pmos w=260u l=0.5u ng=26 $ 260 uA at 1 uA/um, more input gm against the sink and top noise
M1 fp xp ts avdd sg13_lv_pmos w=60u l=0.2u ng=6 $ gm above 1.04 mS at slow, short l keeps Cin small
M2 fn xn ts avdd sg13_lv_pmos w=60u l=0.2u ng=6 $ matched to M1
Msink1 fp vbn vss vss sg13_lv_nmos w=42u l=0.5u ng=6 $ fixed part of the 310 uA sink, 4 uA/um as the vbn diode
Msink2 fn vbn vss vss sg13_lv_nmos w=42u l=0.5u ng=6 $ matched to Msink1
Mcmfb1 fp cmc vss vss sg13_lv_nmos w=35u l=0.5u ng=5 $ sink part steered by the CMFB, large so cmc moves little
Mcmfb2 fn cmc vss vss sg13_lv_nmos w=35u l=0.5u ng=5 $ matched to Mcmfb1
Mcasn1 outp gnp fp vss sg13_lv_nmos w=60u l=0.3u ng=6 $ 180 uA, over 2/3 of the tail so it keeps current in a full-scale slew. 3 uA/um keeps the folding nodes clear of sink saturation under mismatch at slow
Mcasn2 outn gnn fn vss sg13_lv_nmos w=60u l=0.3u ng=6 $ matched to Mcasn1
Mcasp1 outp gpp up avdd sg13_lv_pmos w=120u l=0.3u ng=12 $ 1.5 uA/um keeps vsd near 0.13 V at slow
Mcasp2 outn gpn un avdd sg13_lv_pmos w=120u l=0.3u ng=12 $ matched to Mcasp1
Mtop1 up vbp avdd avdd sg13_lv_pmos w=180u l=0.5u ng=18 $ 180 uA from the vbp mirror, the cascode current
Mtop2 un vbp avdd avdd sg13_lv_pmos w=180u l=0.5u ng=18 $ matched to Mtop1

* nmos-cascode booster
Mbntail bnts vbp avdd avdd sg13_lv_pmos w=20u l=0.5u ng=2 $ 20 uA tail
Mbnin1 bnkp fp bnts avdd sg13_lv_pmos w=5u l=0.3u ng=1 $ senses the folding node near 0.2 V
Mbnin2 bnkn fn bnts avdd sg13_lv_pmos w=5u l=0.3u ng=1 $ matched to Mbnin1
Mbnsink1 bnkp vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 20 uA
Mbnsink2 bnkn vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ matched
Mbncas1 gnp vcn bnkp vss sg13_lv_nmos w=10u l=0.5u ng=1 $ low density lifts bnkp, so Mbnsink1 stays saturated
Mbncas2 gnn vcn bnkn vss sg13_lv_nmos w=10u l=0.5u ng=1 $ matched
Mbnload1 bnlp bncm avdd avdd sg13_lv_pmos w=10u l=0.5u ng=1 $ 4 to 8 uA, mirrored from Mbncmd
Mbnload2 bnln bncm avdd avdd sg13_lv_pmos w=10u l=0.5u ng=1 $ matched
Mbnlc1 gnp vcp bnlp avdd sg13_lv_pmos w=7u l=0.3u ng=1 $ cascoded load for booster gain, on vcp as Mcasp1
Mbnlc2 gnn vcp bnln avdd sg13_lv_pmos w=7u l=0.3u ng=1 $ matched

* nmos-cascode booster cmfb
Mbncmt1 bncs1 vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ 10 uA
Mbncmt2 bncs2 vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ 10 uA
Mbncm1 avdd gnp bncs1 vss sg13_lv_nmos w=2u l=0.3u ng=1 $ senses gnp
Mbncm2 bncm vcn bncs1 vss sg13_lv_nmos w=2u l=0.3u ng=1 $ reference side
Mbncm3 avdd gnn bncs2 vss sg13_lv_nmos w=2u l=0.3u ng=1 $ senses gnn
Mbncm4 bncm vcn bncs2 vss sg13_lv_nmos w=2u l=0.3u ng=1 $ reference side
Mbncmd bncm bncm avdd avdd sg13_lv_pmos w=10u l=0.5u ng=1 $ sets the load gates
Cbnff1 bncm gnp cap_cmim w=7u l=7u $ 75 fF feeds the cm loop past the sense pair, and damps the booster recovery at slow
Cbnff2 bncm gnn cap_cmim w=7u l=7u $ matched

* pmos-cascode booster
Mbptail bpts vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 20 uA tail
Mbpin1 bphp up bpts vss sg13_lv_nmos w=4u l=0.3u ng=1 $ senses the folded node near avdd
Mbpin2 bphn un bpts vss sg13_lv_nmos w=4u l=0.3u ng=1 $ matched to Mbpin1
Mbpsrc1 bphp vbp avdd avdd sg13_lv_pmos w=20u l=0.5u ng=2 $ 20 uA
Mbpsrc2 bphn vbp avdd avdd sg13_lv_pmos w=20u l=0.5u ng=2 $ matched
Mbpcas1 gpp vcp bphp avdd sg13_lv_pmos w=7u l=0.3u ng=1 $ same density as Mcasp1
Mbpcas2 gpn vcp bphn avdd sg13_lv_pmos w=7u l=0.3u ng=1 $ matched
Mbpload1 gpp bpcm vss vss sg13_lv_nmos w=5u l=1u ng=1 $ 10 uA, mirrored from Mbpcmd, l=1u for gain without slowing the cm loop
Mbpload2 gpn bpcm vss vss sg13_lv_nmos w=5u l=1u ng=1 $ matched

* pmos-cascode booster cmfb
Mbpcmt1 bpcs1 vbp avdd avdd sg13_lv_pmos w=10u l=0.5u ng=1 $ 10 uA
Mbpcmt2 bpcs2 vbp avdd avdd sg13_lv_pmos w=10u l=0.5u ng=1 $ 10 uA
Mbpcm1 vss gpp bpcs1 avdd sg13_lv_pmos w=4u l=0.3u ng=1 $ senses gpp
Mbpcm2 bpcm vcp bpcs1 avdd sg13_lv_pmos w=4u l=0.3u ng=1 $ reference side
Mbpcm3 vss gpn bpcs2 avdd sg13_lv_pmos w=4u l=0.3u ng=1 $ senses gpn
Mbpcm4 bpcm vcp bpcs2 avdd sg13_lv_pmos w=4u l=0.3u ng=1 $ reference side
Mbpcmd bpcm bpcm vss vss sg13_lv_nmos w=5u l=1u ng=1 $ sets the load gates, sized as Mbpload1

* cmfb reference, a fifth of one folded half with its cmfb device diode-connected
Mrtop rup vbp avdd avdd sg13_lv_pmos w=62u l=0.5u ng=6 $ 62 uA, a fifth of the tail half and Mtop1, same density
Mrcasp cmref vcp rup avdd sg13_lv_pmos w=42u l=0.3u ng=4 $ density of Mcasp1, so rup sits at the up level
Mrcasn1 cmref gnp rs vss sg13_lv_nmos w=10u l=0.3u ng=1 $ half on each boosted gate, so rs tracks the folding node
Mrcasn2 cmref gnn rs vss sg13_lv_nmos w=10u l=0.3u ng=1 $ matched to Mrcasn1
Mrsink rs vbn vss vss sg13_lv_nmos w=8.4u l=0.5u ng=1 $ a fifth of Msink1
Mrcmfb rs cmref vss vss sg13_lv_nmos w=6.9u l=0.5u ng=1 $ a fifth of Mcmfb1 less 0.1 um, centres the held cm on vcm over the corners
Ccmref cmref vss cap_cmim w=10u l=10u $ 150 fF against the refresh charge

* switched-capacitor cmfb
Csense1 outp cmc cap_cmim w=10u l=10u $ 150 fF, within the hold-load budget
Csense2 outn cmc cap_cmim w=10u l=10u $ matched
Crefresh1 cra1 crb1 cap_cmim w=6u l=6u $ 55 fF, a third of Csense for a few-cycle refresh
Crefresh2 cra2 crb2 cap_cmim w=6u l=6u $ matched
Mra1n cra1 p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 $ refresh to vcm, kohm duty only
Mra1p cra1 p1b vcm avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pmos half
Mrb1n crb1 p1 cmref vss sg13_lv_nmos w=1u l=0.13u ng=1 $ refresh to the replica level
Mra2n cra2 p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as Mra1n
Mra2p cra2 p1b vcm avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as Mra1p
Mrb2n crb2 p1 cmref vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as Mrb1n
Msa1n cra1 p2 outp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ share with outp
Msa1p cra1 p2b outp avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pmos half
Msb1n crb1 p2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=1 $ share with cmc
Msa2n cra2 p2 outn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as Msa1n
Msa2p cra2 p2b outn avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as Msa1p
Msb2n crb2 p2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as Msb1n
.ends
