// Gain-code decode

// Thermometer enables for bank sections 2 to 4. Section 1 is always on the input.
// During the reset (rsf high, phases A and B) every section parks on vcm.
module gain_decode (
  input  logic g1,   // gain code, MSB
  input  logic g0,   // gain code, LSB
  input  logic rsf,  // reset phases A and B
  output logic en0,  // run enable
  output logic en1,  // section 2, 1 Cu
  output logic en2,  // section 3, 2 Cu
  output logic en3   // section 4, 4 Cu
);

  assign en0 = ~rsf;
  assign en1 = (g1 | g0) & en0;
  assign en2 = g1 & en0;
  assign en3 = g1 & g0 & en0;

endmodule
