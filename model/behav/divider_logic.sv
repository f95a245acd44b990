// Divider and modulator logic

module divider_logic #(
    parameter int unsigned INTEGER  = 13,
    parameter int unsigned FRACTION = 24'h555555,
    parameter int unsigned DITHER   = 1
) (
    input  logic [2:0]  in,
    output logic [19:0] out
);
    logic ref_clk, rst_n, div;
    logic [2:0] p;
    logic [19:0] count = '0;

    assign {ref_clk, rst_n, div} = in;

    mash2 modulator (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .integer_part (4'(INTEGER)),
        .fraction     (24'(FRACTION)),
        .dither_en    (1'(DITHER)),
        .divide       (),
        .p            (p),
        .qnc          ()
    );

    // Add the next modulus at each output edge, as the MMD loads p from its own output
    always @(posedge div)
        count <= count + 20'd8 + 20'(p);

    assign out = count;
endmodule
