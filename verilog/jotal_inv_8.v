// Inverter, drive 8.
module jotal_inv_8 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;

  assign Y = ~A;
endmodule
