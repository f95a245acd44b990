// APB master tasks

  // APB transfers with one setup and one access cycle
  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    @(posedge ref_clk);
    #0.1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge ref_clk);
    #0.1;
    penable = 1'b1;
    @(posedge ref_clk);
    #0.1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
    @(posedge ref_clk);
    #0.1;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge ref_clk);
    #0.1;
    penable = 1'b1;
    @(posedge ref_clk);
    data = prdata;
    #0.1;
    psel = 1'b0;
    penable = 1'b0;
  endtask
