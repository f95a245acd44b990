// Logic top for d_cosim

module sscg_cosim (
  input  logic [49:0] inputs,
  output logic [64:0] outputs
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
    .en       (outputs[64]),
    .vsel     (outputs[63:62]),
    .hold     (outputs[61]),
    .band     (outputs[60:58]),
    .icp      (outputs[57:54]),
    .p        (outputs[53:51]),
    .mon_sel  (outputs[50]),
    .mon_pol  (outputs[49]),
    .mon_swap (outputs[48]),
    .mon_code (outputs[47:42]),
    .cmp_clk  (outputs[41]),
    .prdata   (outputs[40:9]),
    .lock     (outputs[8]),
    .cal_err  (outputs[7]),
    .irq      (outputs[6]),
    .qnc      (outputs[5:1]),
    .qnc_en   (outputs[0])
  );

endmodule
