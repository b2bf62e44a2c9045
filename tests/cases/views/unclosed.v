// Deliberately broken port view: the port list is never closed, which the parser must refuse.
module patpoly (
  inout wire vdd,
  inout wire vss
endmodule
