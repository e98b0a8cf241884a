// Well tap, no logic.
module jotal_tap (VGND, VPWR);
  inout VGND, VPWR;
endmodule
