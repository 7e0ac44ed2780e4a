`timescale 1ns / 1ps

// Conversions from a vector file, with the comparators answering as the analog does
module tb_control;

  localparam realtime PERIOD = 500ns;
  localparam realtime CHECK  = 100ns;
  localparam realtime STROBE = 270ns;
  localparam realtime USER   = 300ns;
  localparam int      FINISH = 76;
  localparam int      MAX_VECTORS = 100000;
  localparam int      REPORTED = 20;

  logic clk = 1'b0, rst_n, start = 1'b0, hi = 1'b0, lo = 1'b0, sar_q = 1'b0;
  logic int_rst, int_smp, int_en, dac_up, dac_dn, dac_zr, sar_top, sar_trk, sar_en, ovr, done, chop;
  logic [8:0]  sar_up, sar_dn, sar_pk;
  logic [15:0] code;
  logic [13:0] dout14;

  ss_control dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // vectors
  logic [63:0] vector_hi  [MAX_VECTORS];
  logic [63:0] vector_lo  [MAX_VECTORS];
  logic [9:0]  vector_bits[MAX_VECTORS];
  logic [15:0] vector_code[MAX_VECTORS];
  logic [13:0] vector_dout[MAX_VECTORS];
  logic        vector_ovr [MAX_VECTORS];
  int          count = 0;
  int          chop_from = -1;

  task automatic load(input string path);
    int file, fields;
    logic [63:0] h, l;
    logic [9:0]  b;
    logic [15:0] c;
    logic [13:0] d;
    logic        o;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open vector file %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %h %h %h %h %h\n", h, l, b, c, d, o);
      if (fields == 6) begin
        if (count == MAX_VECTORS) $fatal(1, "more than %0d vectors", MAX_VECTORS);
        vector_hi[count]   = h;
        vector_lo[count]   = l;
        vector_bits[count] = b;
        vector_code[count] = c;
        vector_dout[count] = d;
        vector_ovr[count]  = o;
        count++;
      end else if (fields != -1) begin
        $fatal(1, "vector %0d of %s is garbled", count, path);
      end
    end
    $fclose(file);
    if (count == 0) $fatal(1, "no vectors in %s", path);
  endtask

  // expected outputs of one cycle (k = -1 in idle)
  typedef struct packed {
    logic        int_rst, int_smp, int_en, dac_up, dac_dn, dac_zr, sar_top, sar_trk, sar_en;
    logic [8:0]  sar_up, sar_dn, sar_pk;
    logic [15:0] code;
    logic [13:0] dout14;
    logic        ovr, done, chop;
  } outputs_t;

  function automatic logic applied(input logic h, input logic l, input logic sign);
    return sign ? (l && !h) : (h && !l);
  endfunction

  function automatic outputs_t expected(input int k, input int v, input outputs_t held);
    outputs_t e;
    logic [8:0] up, dn, pk;
    e = '0;
    e.code   = held.code;
    e.dout14 = held.dout14;
    e.ovr    = held.ovr;
    e.int_rst = k < 1 || k == FINISH;
    e.int_smp = k < 64 || k == FINISH;
    e.int_en  = k >= 1 && k <= 64;
    e.sar_top = k <= 65 || k == FINISH;
    e.sar_trk = k == 65;
    e.sar_en  = k >= 65 && k < FINISH;
    e.chop    = k >= chop_from && k < FINISH;
    if (k >= 2 && k <= 64) begin
      e.dac_up = applied(vector_hi[v][k - 2], vector_lo[v][k - 2], 1'b0);
      e.dac_dn = applied(vector_hi[v][k - 2], vector_lo[v][k - 2], 1'b1);
    end
    e.dac_zr = e.int_en && !e.dac_up && !e.dac_dn;
    // b_j (j = 9..1) is sampled at the edge that starts cycle 76 - j
    up = '0;
    dn = '0;
    pk = k == 65 ? '0 : '1;
    for (int j = 9; j >= 1; j--)
      if (k >= 76 - j && k < FINISH) begin
        up[j - 1] = vector_bits[v][j];
        dn[j - 1] = !vector_bits[v][j];
        pk[j - 1] = 1'b0;
      end
    e.sar_up = up;
    e.sar_dn = dn;
    e.sar_pk = pk;
    if (k == FINISH) begin
      e.code   = vector_code[v];
      e.dout14 = vector_dout[v];
      e.ovr    = vector_ovr[v];
      e.done   = 1'b1;
    end
    return e;
  endfunction

  function automatic outputs_t observed();
    return {int_rst, int_smp, int_en, dac_up, dac_dn, dac_zr, sar_top, sar_trk, sar_en,
            sar_up, sar_dn, sar_pk, code, dout14, ovr, done, chop};
  endfunction

  // cycle loop
  int       seed = 1;
  int       k = -1, v = -1, next = 0;
  int       checked = 0, failures = 0, reported = 0;
  bit       failed = 0;
  outputs_t held = '0;
  string    path;

  task automatic compare(input outputs_t e);
    outputs_t o;
    o = observed();
    if (o !== e) begin
      failed = 1;
      if (reported < REPORTED) begin
        $display("mismatch: vector %0d cycle %0d at %0t", v, k, $time);
        $display("  expected %b", e);
        $display("  observed %b", o);
        reported++;
      end
    end
  endtask

  task automatic close_vector();
    if (v >= 0) checked++;
    if (failed) failures++;
    failed = 0;
  endtask

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("chop_from=%d", chop_from)) $fatal(1, "no +chop_from=CYCLE");
    load(path);

    // rst_n starts unknown, so its fall is an edge that the asynchronous reset sees
    #1 rst_n = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;

    forever begin
      @(posedge clk);

      // model the edge just taken
      if (k >= 0) begin
        if (k == FINISH) begin
          held = expected(k, v, held);
          k = -1;
        end else begin
          k++;
        end
      end else if (start) begin
        close_vector();
        if (next == count) break;
        v = next++;
        k = 0;
      end

      #(CHECK) compare(expected(k, v, held));

      // comparator decisions at the strobe, garbage where nothing reads them
      #(STROBE - CHECK);
      {hi, lo, sar_q} = $random(seed);
      if (k >= 1 && k <= 64) begin
        hi = vector_hi[v][k - 1];
        lo = vector_lo[v][k - 1];
      end
      if (k >= 66 && k < FINISH) sar_q = vector_bits[v][75 - k];

      // user start: new conversions from idle, ignored ones during a conversion
      #(USER - STROBE);
      if (k < 0)
        start = next < count ? $random(seed) % 2 != 0 : 1'b1;
      else
        start = $random(seed) % (k == FINISH ? 2 : 8) == 0;
    end

    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
