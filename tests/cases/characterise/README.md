# tests/cases/characterise

- inv_delay.log: the ngspice log of vo_inv_2's delay deck at grid point (0, 0) (slew 0.0186 ns, load
  0.001 pF) at typ_1p20V_25C, on signoff's extraction of vo_inv_2 at commit 46fc618, as the
  characteriser kept it in its run folder. The tests read it as a good log, and cut it or garble one
  of its values for the failure cases.

The tests take the extracted netlists of vo_inv_2 and vo_dff_1 from build/extracted/, where `make`
leaves them.
