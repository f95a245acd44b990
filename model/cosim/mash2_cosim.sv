// Modulator top for d_cosim

module mash2_cosim #(
  parameter logic [3:0]  INTEGER_PART = 4'd13,
  parameter logic [23:0] FRACTION     = 24'h555555,
  parameter logic        DITHER       = 1'b1
) (
  input  logic [1:0] inputs,
  output logic [2:0] outputs
);

  logic ref_clk, rst_n_async, rst_n;

  // Unpack the vectors, most significant bit first in the instance line
  assign ref_clk     = inputs[1];
  assign rst_n_async = inputs[0];

  reset_sync synchroniser (
    .clk         (ref_clk),
    .rst_n_async (rst_n_async),
    .rst_n       (rst_n)
  );

  mash2 modulator (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .integer_part (INTEGER_PART),
    .fraction     (FRACTION),
    .dither_en    (DITHER),
    .divide       (),
    .p            (outputs),
    .qnc          ()
  );

endmodule
