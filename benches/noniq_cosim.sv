// noniq control wrapper for d_cosim

`timescale 1ns/1ps

module noniq_cosim (
  input  logic [16:0] in_vec,
  output logic [27:0] out_vec
);

  // Clean every input, because d_cosim passes each change through an unknown value
  wire       clk     = (in_vec[16] === 1'b1);
  wire       rst_n   = (in_vec[15] === 1'b1);
  wire       pd      = (in_vec[14] === 1'b1);
  wire       range_i = (in_vec[13] === 1'b1);
  wire       mode_i  = (in_vec[12] === 1'b1);
  wire       nper_1  = (in_vec[11] === 1'b1);
  wire       nper_0  = (in_vec[10] === 1'b1);
  wire [8:0] trim_i;
  wire       cmp     = (in_vec[0] === 1'b1);

  for (genvar i = 0; i < 9; i++) begin : clean_trim
    assign trim_i[i] = (in_vec[i + 1] === 1'b1);
  end

  logic [15:0] count;
  logic        valid, ready, ovr, sync, pda, az, bz, ba, flip, up, dn, rng;

  noniq_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .pd(pd), .range_i(range_i), .mode_i(mode_i),
    .nper_i({nper_1, nper_0}), .trim_i(trim_i), .cmp(cmp), .count(count), .valid(valid), .ready(ready),
    .ovr(ovr), .sync(sync), .pda(pda), .az(az), .bz(bz), .ba(ba), .flip(flip), .up(up), .dn(dn), .rng(rng)
  );

  assign out_vec = {pda, az, bz, ba, flip, up, dn, rng, valid, ready, ovr, sync, count};

endmodule
