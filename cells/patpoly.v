// Port view of the patpoly macro for the chip's netlist, whose contents are its GDS and SPICE.
(* blackbox *)
module patpoly (
  inout  wire vdd,
  inout  wire vss,
  input  wire inip,
  input  wire inin,
  input  wire inqp,
  input  wire inqn,
  output wire outip,
  output wire outin,
  output wire outqp,
  output wire outqn,
  input  wire trim2,
  input  wire trim1,
  input  wire trim0,
  output wire vcm,
  input  wire band,
  input  wire bandn
);
endmodule
