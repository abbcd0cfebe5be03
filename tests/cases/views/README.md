Inputs of tests/test_views.py.

- CELL.typ_1p20V_25C.json: characterisation records in the format that `volga views` writes to
  build/views/json/ (times ns, capacitance pF), with tables made up for the test, not simulated.
- bad/: vo_inv_2's record with pin Y left out, with an unknown timing_type, and with a row of
  cell_rise one entry short.
- netlist/: the .subckt lines of build/netlist/CELL.spice, for the port order.
- lef/: build/lef/CELL.lef and build/lef/vo_site.lef as `volga build` wrote them.
