// volga.v: written by `volga views` (volga.views.verilog) from the characterisation at typ_1p20V_25C
// each specify delay and limit is that corner's table entry at index_1[n // 2], index_2[m // 2] of its n x m grid, in ns rounded to 1 ps
`timescale 1ns/1ps

`celldefine
module vo_dand4_1 (CLK, A, B, C, D, Y
`ifdef USE_POWER_PINS
  , VGND, VDD, VSS
`endif
);
  input CLK;
  input A;
  input B;
  input C;
  input D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND;
  inout VDD;
  inout VSS;
`endif
  reg notifier;
  assign Y = (CLK & A & B & C & D);
  specify
    (CLK => Y) = (0.245, 0.400);
    (A => Y) = (0.246, 0.246);
    (B => Y) = (0.258, 0.258);
    (C => Y) = (0.263, 0.263);
    (D => Y) = (0.264, 0.264);
    $setup(posedge A, posedge CLK, 0.041, notifier);
    $setup(negedge A, posedge CLK, -0.215, notifier);
    $setup(posedge B, posedge CLK, 0.066, notifier);
    $setup(negedge B, posedge CLK, -0.205, notifier);
    $setup(posedge C, posedge CLK, 0.085, notifier);
    $setup(negedge C, posedge CLK, -0.189, notifier);
    $setup(posedge D, posedge CLK, 0.118, notifier);
    $setup(negedge D, posedge CLK, -0.173, notifier);
    $hold(negedge CLK, posedge A, -0.117, notifier);
    $hold(negedge CLK, posedge B, -0.138, notifier);
    $hold(negedge CLK, posedge C, -0.154, notifier);
    $hold(negedge CLK, posedge D, -0.165, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module vo_dff_1 (CLK, D, Q
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input CLK;
  input D;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  reg IQ, notifier;
  always @(posedge CLK) IQ <= D;
  always @(notifier) IQ <= 1'bx;
  assign Q = IQ;
  specify
    (posedge CLK => (Q : D)) = (0.367, 0.358);
    $setuphold(posedge CLK, posedge D, 0.118, -0.068, notifier);
    $setuphold(posedge CLK, negedge D, 0.053, 0.009, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module vo_dfftm_1 (CLK, D, SLEEP, PARK, Q
`ifdef USE_POWER_PINS
  , VGND, VDD, VSS
`endif
);
  input CLK;
  input D;
  input SLEEP;
  input PARK;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND;
  inout VDD;
  inout VSS;
`endif
  reg IQ, notifier;
  always @(posedge CLK) IQ <= SLEEP ? D : 1'bx;
  always @(SLEEP or PARK) if (SLEEP === 1'b0 && PARK === 1'b1) IQ <= 1'bx;
  always @(notifier) IQ <= 1'bx;
  assign Q = SLEEP ? IQ : 1'bx;
  specify
    (posedge CLK => (Q : D)) = (0.382, 0.405);
    $setuphold(posedge CLK, posedge D, 0.122, -0.066, notifier);
    $setuphold(posedge CLK, negedge D, 0.048, 0.018, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module vo_fill_1 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module vo_fsw_8 (SLEEP, PARK
`ifdef USE_POWER_PINS
  , VGND, VDD, VSS
`endif
);
  input SLEEP;
  input PARK;
`ifdef USE_POWER_PINS
  inout VGND;
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module vo_inv_2 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.277, 0.247);
  endspecify
endmodule
`endcelldefine

`celldefine
module vo_iso_1 (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign X = (A & SLEEP);
  specify
    (A => X) = (0.265, 0.235);
    (SLEEP => X) = (0.266, 0.246);
  endspecify
endmodule
`endcelldefine

`celldefine
module vo_tap (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine
