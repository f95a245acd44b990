// Logic top for d_cosim

module sscg_cosim (
  input  logic [49:0] inputs,
  output logic [58:0] outputs
);

  // Pack the top's ports, most significant bit first on the instance line
  sscg_logic logic_top (
    .ref_clk  (inputs[49]),
    .rst_n    (inputs[48]),
    .ready    (inputs[47]),
    .fm       (inputs[46:43]),
    .div_clk  (inputs[42]),
    .cmp_out  (inputs[41]),
    .psel     (inputs[40]),
    .penable  (inputs[39]),
    .pwrite   (inputs[38]),
    .paddr    (inputs[37:32]),
    .pwdata   (inputs[31:0]),
    .en       (outputs[58]),
    .vsel     (outputs[57:56]),
    .hold     (outputs[55]),
    .band     (outputs[54:52]),
    .icp      (outputs[51:48]),
    .p        (outputs[47:45]),
    .mon_sel  (outputs[44]),
    .mon_pol  (outputs[43]),
    .mon_swap (outputs[42]),
    .mon_code (outputs[41:36]),
    .cmp_clk  (outputs[35]),
    .prdata   (outputs[34:3]),
    .lock     (outputs[2]),
    .cal_err  (outputs[1]),
    .irq      (outputs[0]),
    // Leave the cancelling word and its enable open, because six more bits would take the output vector past
    // the 64 that the shim carries
    .qnc      (),
    .qnc_en   ()
  );

endmodule
