Shortened hold, attempt 2: a half circuit of the folding node
=============================================================

A half circuit of the folding node, the boosted cascode and the booster with
its output current limit was integrated in a script outside the project, at
typical. Its parameters came from 0 V probes in the open-loop configuration:
tail 250 uA, cascode 115 uA, input-pair gm 1.875 mS, cascode gm 2.16 mS,
folding-node conductance 274 uS and capacitance 135 fF, booster gm 123 uS and
booster tail 20.8 uA, with the booster's output capacitance from its loop
crossing. Started from the transistors' own state at the end of charge
sharing, it gave -3.3 mV 8 ns after turn-on, where the transistors give
+2.5 mV. Its folding node came back within 1 ns instead of staying up for
3 ns, so the booster hardly wound up.
