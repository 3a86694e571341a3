// d_cosim top for trim_search

// vlnggen reorders separate ports, so everything travels in one input and one
// output vector. The d_cosim shim maps a vector's MSB to the first node of its
// bracket, so the instance lists the nodes MSB first:
//   inputs  [load code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
//            start cmp rst_n clk]
//   outputs [done hyst_en half trim6 trim5 trim4 trim3 trim2 trim1 trim0]

module trim_search_cosim (
  input  logic [11:0] digital_in,
  output logic [9:0]  digital_out
);

  logic [6:0] trim;
  logic       half;
  logic       hyst_en;
  logic       done;

  trim_search search (
    .clk     (digital_in[0]),
    .rst_n   (digital_in[1]),
    .cmp     (digital_in[2]),
    .start   (digital_in[3]),
    .code_in (digital_in[10:4]),
    .load    (digital_in[11]),
    .trim    (trim),
    .half    (half),
    .hyst_en (hyst_en),
    .done    (done)
  );

  assign digital_out = {done, hyst_en, half, trim};

endmodule
