// ----------------------------------------------------------------------------
// wide_port.sv   Port-width case for the d_cosim build
// ----------------------------------------------------------------------------

module wide_port (
  input  logic [18:0] din,
  output logic [41:0] dout
);

  assign dout = {din[3:0], 6'b0, din[18:11], 5'b0, din};

endmodule
