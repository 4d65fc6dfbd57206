* bootstrapped nmos switch after Abo and Gray
.subckt bootstrap a b clk clkb avdd vss
*@ in clk clkb

* clock doubler
Mdouble1 avdd n2 n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ restores n1 to avdd
Mdouble2 avdd n1 n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ restores n2 to avdd
Cdouble1 n1 pump1 cap_cmim w=5.5u l=5.5u $ 45 fF, pumps n1 near 1.9 avdd against its wiring at slow
Cdouble2 n2 pump2 cap_cmim w=5.5u l=5.5u $ 45 fF, n2 near 1.8 avdd while open, so Mcharge fills top to avdd at slow
Rdouble1 pump1 clk vss rppd w=0.5u l=9.4u $ 5 kohm, plate edges near 0.25 ns, so that from rest, with both plates at avdd, the falling one is held at avdd
Rdouble2 pump2 clkb vss rppd w=0.5u l=9.4u $ matched

* boost capacitor
Mcharge avdd n2 top vss sg13_lv_nmos w=2u l=0.13u ng=1 $ gate near 1.8 avdd charges top fully, and top follows the slowed n2 where it starts empty
Mfloor a a top vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds top near the input while the supply is down, off once top is charged
Mprecharge avdd avdd top vss sg13_lv_nmos w=2u l=0.13u ng=1 $ holds top within a threshold of avdd while the boost capacitor is empty, so that the first charge phase after a rest starts with top near avdd and the gate on at rest in track; off in operation, where top is at avdd or above
Cboost top bottom cap_cmim w=35u l=35u $ 1.88 pF, k near 0.9 against the drawn gate and top wiring with bcs capacitors at fast, Mprotect and the strong tracking path
Mground bottom clkb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ bottom plate falls with the gate, keeping the transfer drain below its well also when the input steps up as the switch opens
Cbottom bottom avdd cap_cmim w=11.4u l=11.4u $ 200 fF, with Cfollow limits the bottom-plate dip as the gate charges, lifts both plates with the supply ramp
Cfollow bottom a cap_cmim w=5.1u l=5.1u $ 40 fF, the bottom plate follows input steps in track at once, and more lifts it off vss under steps in hold
Mtrack bottom gate a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ weak, the gate rises over about 1 ns at fast, past three bottom-plate time constants
Mtrack_strong bottom drive a vss sg13_lv_nmos w=2u l=0.13u ng=1 $ bottom follows the input in track once drive is up, gate lag near 0.15 ns at slow
Rdrive drive gate vss rppd w=0.5u l=75u $ 40 kohm, with Cdrive delays the strong path past the gate's rise
Cdrive drive top cap_cmim w=4.5u l=4.5u $ 30 fF, to the top plate, which it follows in track, so it draws nothing from the boost capacitor

* gate transfer
Mtransfer gate control top top sg13_lv_pmos w=6u l=0.13u ng=3 $ keeps the gate on the top plate
Mrelease avdd n2 control vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clamps control to avdd while open
Ccouple control bottom cap_cmim w=3.2u l=3.2u $ 15 fF, control follows the bottom plate while closed

* turn-on pulse
Rdelay delayed clkb vss rppd w=0.5u l=75u $ 40 kohm
Cdelay delayed vss cap_cmim w=7.8u l=7.8u $ 90 fF, pulse near 3 ns keeps control on the bottom plate until the drawn switch's gate has risen at slow
Mpulse_clock control clk pulse vss sg13_lv_nmos w=1u l=0.13u ng=1
Mpulse_delay pulse delayed bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 $ control on the bottom plate until the delayed clkb falls

* main switch
Mswitch a gate b vss sg13_lv_nmos w=24u l=0.13u ng=12 $ Ron below 100 ohm at ss, 0.8 V

* gate discharge
Mprotect gate avdd middle vss sg13_lv_nmos w=9u l=0.13u ng=3 $ keeps the boosted gate off the discharge device, wide enough that middle stays up at ff, -40 C
Mdrive_release drive avdd middle vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ takes the strong path off with the gate as the hold starts
Mdischarge middle clkb vss vss sg13_lv_nmos w=1.08u l=0.13u ng=1 $ gate falls no faster than the bottom plate
Cmiddle middle vss cap_cmim w=3.65u l=3.65u $ 20 fF, holds middle above vss as clkb falls

.ends
