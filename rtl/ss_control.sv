`timescale 1ns / 1ps

// Conversion control of the sound-step ADC. A start sampled in idle runs one conversion of
// 77 clock cycles: a reset cycle, 64 integrations whose DAC steps follow the quantizer
// decisions, one residue tracking cycle and 10 SAR comparisons. In the last cycle done is
// high for one cycle and the sum D = 256*N + S - 512 is presented with its 14-bit rounding.
// The chop request rises in cycle 32 so that the analog retimer can swap the amplifier at the end
// of that cycle's strobe, ahead of the integration of cycle 33, and it falls in the last cycle.
// Every output comes straight from a flip-flop, decoded from the next cycle number, to keep
// decode glitches off the analog switch drivers.
module ss_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        hi,
    input  logic        lo,
    input  logic        sar_q,
    output logic        int_rst,
    output logic        int_smp,
    output logic        int_en,
    output logic        dac_up,
    output logic        dac_dn,
    output logic        dac_zr,
    output logic        sar_top,
    output logic        sar_trk,
    output logic        sar_en,
    output logic [8:0]  sar_up,
    output logic [8:0]  sar_dn,
    output logic [8:0]  sar_pk,
    output logic [15:0] code,
    output logic [13:0] dout14,
    output logic        ovr,
    output logic        done,
    output logic        chop
);

  localparam logic [6:0] FIRST_INTEGRATION = 7'd1;
  localparam logic [6:0] FIRST_STEP        = 7'd2;
  localparam logic [6:0] CHOP_REQUEST      = 7'd32;
  localparam logic [6:0] LAST_INTEGRATION  = 7'd64;
  localparam logic [6:0] RESIDUE           = 7'd65;
  localparam logic [6:0] FIRST_BIT         = 7'd67;
  localparam logic [6:0] LAST_SAR          = 7'd75;
  localparam logic [6:0] FINISH            = 7'd76;

  localparam logic signed [15:0] OVERRANGE = 16'sd13653;
  localparam logic signed [6:0]  RAIL      = 7'sd63;

  logic              busy, next_busy;
  logic [6:0]        cycle, next_cycle;
  logic signed [6:0] coarse;

  // cycle sequencing
  always_comb begin
    next_busy  = busy;
    next_cycle = cycle;
    if (!busy) begin
      if (start) begin
        next_busy  = 1'b1;
        next_cycle = '0;
      end
    end else if (cycle == FINISH) begin
      next_busy = 1'b0;
    end else begin
      next_cycle = cycle + 7'd1;
    end
  end

  logic in_reset, integrating, stepping, tracking, comparing, deciding, finishing, chopped;

  always_comb begin
    in_reset    = !next_busy || next_cycle == '0 || next_cycle == FINISH;
    integrating = next_busy && next_cycle >= FIRST_INTEGRATION && next_cycle <= LAST_INTEGRATION;
    stepping    = next_busy && next_cycle >= FIRST_STEP && next_cycle <= LAST_INTEGRATION;
    tracking    = next_busy && next_cycle == RESIDUE;
    comparing   = next_busy && next_cycle >= RESIDUE && next_cycle < FINISH;
    deciding    = next_busy && next_cycle >= FIRST_BIT && next_cycle <= LAST_SAR;
    finishing   = next_busy && next_cycle == FINISH;
    chopped     = next_busy && next_cycle >= CHOP_REQUEST && next_cycle < FINISH;
  end

  // result arithmetic, used at the edge that starts the last cycle
  logic        [9:0]  fine;
  logic signed [15:0] sum;
  logic signed [31:0] scaled;
  logic signed [15:0] rounded;
  logic        [13:0] saturated;
  logic               beyond;

  // The SAR register is sar_up itself, and b0 is taken straight from the comparator.
  assign fine    = {sar_up, sar_q};
  assign sum     = ($signed({{9{coarse[6]}}, coarse}) <<< 8) + $signed({6'b0, fine}) - 16'sd512;
  assign scaled  = sum * 32'sd39322 + 32'sd32768;
  assign rounded = scaled[31:16];

  assign saturated = rounded > 16'sd8191  ? 14'h1fff
                   : rounded < -16'sd8192 ? 14'h2000
                   : rounded[13:0];
  assign beyond = sum > OVERRANGE || sum < -OVERRANGE || coarse == RAIL || coarse == -RAIL;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      cycle   <= '0;
      coarse  <= '0;
      int_rst <= 1'b1;
      int_smp <= 1'b1;
      int_en  <= 1'b0;
      dac_up  <= 1'b0;
      dac_dn  <= 1'b0;
      dac_zr  <= 1'b0;
      sar_top <= 1'b1;
      sar_trk <= 1'b0;
      sar_en  <= 1'b0;
      sar_up  <= '0;
      sar_dn  <= '0;
      sar_pk  <= '1;
      code    <= '0;
      dout14  <= '0;
      ovr     <= 1'b0;
      done    <= 1'b0;
      chop    <= 1'b0;
    end else begin
      busy  <= next_busy;
      cycle <= next_cycle;

      // integrator and DAC
      int_rst <= in_reset;
      int_smp <= in_reset || next_cycle < LAST_INTEGRATION;
      int_en  <= integrating;
      dac_up  <= stepping && hi && !lo;
      dac_dn  <= stepping && lo && !hi;
      // a zero step shorts the DAC bottom plates
      dac_zr  <= integrating && !(stepping && hi != lo);
      chop    <= chopped;

      // coarse count
      if (next_busy && next_cycle == '0)
        coarse <= '0;
      else if (stepping && hi && !lo)
        coarse <= coarse + 7'sd1;
      else if (stepping && lo && !hi)
        coarse <= coarse - 7'sd1;

      // SAR, with every capacitor not yet decided parked except while the array tracks
      sar_top <= !comparing || tracking;
      sar_trk <= tracking;
      sar_en  <= comparing;
      if (deciding) begin
        sar_up[LAST_SAR - next_cycle] <= sar_q;
        sar_dn[LAST_SAR - next_cycle] <= !sar_q;
        sar_pk[LAST_SAR - next_cycle] <= 1'b0;
      end else begin
        sar_up <= '0;
        sar_dn <= '0;
        sar_pk <= tracking ? '0 : '1;
      end

      // result
      done <= finishing;
      if (finishing) begin
        code   <= sum;
        dout14 <= saturated;
        ovr    <= beyond;
      end
    end
  end

endmodule
