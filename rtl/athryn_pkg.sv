package athryn_pkg;

  localparam int unsigned IntWindow  = 16384;
  localparam int unsigned TestCycles = 6;

  // register defaults, the only place they are written: kp = Kprop 2 4 2048 T and
  // ki = omega_n^2 TestCycles IntWindow T^2, rounded, with T = 2.5 ns and the loop's targets
  // (3.8e7 1/s and 2.4e14 1/s^2) divided by the PFD's nominal gain of 1.15
  localparam logic [11:0] KpDefault    = 12'd1330;
  localparam logic [7:0]  KiDefault    = 8'd122;
  localparam logic [4:0]  PcodeDefault = 5'd16;
  localparam logic [4:0]  IcodeDefault = 5'd8;

endpackage
