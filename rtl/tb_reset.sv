`timescale 1ns / 1ps

// Every output bit must be 0 or 1 at its idle value while rst_n is low, from time zero on
module tb_reset;

  localparam realtime PERIOD = 500ns;

  logic clk = 1'b0, rst_n, start = 1'bx, hi = 1'bx, lo = 1'bx, sar_q = 1'bx;
  logic int_rst, int_smp, int_en, dac_up, dac_dn, dac_zr, sar_top, sar_trk, sar_en, ovr, done, chop;
  logic [8:0]  sar_up, sar_dn, sar_pk;
  logic [15:0] code;
  logic [13:0] dout14;

  ss_control dut (.*);

  localparam int WIDTH = 69;
  localparam logic [WIDTH-1:0] IDLE = {9'b110000100, 9'b0, 9'b0, 9'h1ff, 16'b0, 14'b0, 1'b0, 1'b0, 1'b0};

  int unknowns = 0, wrong = 0, checks = 0;
  int seed = 7;

  task automatic check(input string when);
    logic [WIDTH-1:0] o;
    o = {int_rst, int_smp, int_en, dac_up, dac_dn, dac_zr, sar_top, sar_trk, sar_en,
         sar_up, sar_dn, sar_pk, code, dout14, ovr, done, chop};
    checks++;
    for (int i = 0; i < WIDTH; i++) begin
      if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
        unknowns++;
        $display("unknown: bit %0d %s", i, when);
      end else if (o[i] !== IDLE[i]) begin
        wrong++;
        $display("not idle: bit %0d %s", i, when);
      end
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  endtask

  initial begin
    // reset before any clock edge, inputs unknown; rst_n starts unknown, so its fall is an edge
    #1 rst_n = 1'b0;
    #1 check("at power-up");
    repeat (4) begin
      cycles(1);
      check("with the clock running in reset");
    end

    // release, then run into the SAR cycles with random decisions
    {start, hi, lo, sar_q} = 4'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    cycles(2);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    repeat (70) begin
      {hi, lo, sar_q} = $random(seed);
      cycles(1);
    end
    if (!sar_en || sar_up === 9'b0 && sar_dn === 9'b0)
      $display("warning: the conversion did not reach the SAR cycles");

    // reset between clock edges, then hold it with unknown inputs
    #(PERIOD / 3) rst_n = 1'b0;
    #1 check("right after an asynchronous reset");
    {start, hi, lo, sar_q} = 4'bx;
    repeat (4) begin
      cycles(1);
      check("in reset after a conversion");
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_wrong = %0d", wrong);
    $finish;
  end

endmodule
