// Written by `python -m sprit.characterise sprit_tdc_delay sprit_clkdrv_8` from the cell table, with delays from sprit_typ_1p20V_25C.lib.
`timescale 1ns/1ps

`celldefine
module sprit_tdc_delay (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.0396, 0.0371);
  endspecify
endmodule
`endcelldefine

`celldefine
module sprit_clkdrv_8 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.0765, 0.0846);
  endspecify
endmodule
`endcelldefine
