// Conversion sequencer, RSD correction and power-down control of the Lodecyc cyclic converter.
module lodecyc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,      // power-down request, asynchronous
  input  logic       cmp_h,   // OUT above VCM + Vref/4
  input  logic       cmp_l,   // OUT above VCM - Vref/4
  output logic       p_s,
  output logic       p1,
  output logic       p2,
  output logic       p3,
  output logic       p4,
  output logic       up,      // D = +1, CA bottom to VREFP in p2
  output logic       dn,      // D = -1, CA bottom to VREFN in p2
  output logic       pd_a,    // power-down of the analog blocks
  output logic [9:0] code,
  output logic       drdy
);

  localparam int Cycles     = 50;
  localparam int TrackLast  = 12;
  localparam int LastCycle  = Cycles - 1;
  localparam int SyncDepth  = 2;

  logic                 clk_free;       // PD synchroniser and clock gate only
  logic                 clk_gated;      // every other flip-flop
  logic                 clock_on;
  logic [SyncDepth-1:0] pd_sync;
  logic                 pd_next;        // PD_A rises on the next edge
  logic [SyncDepth-1:0] rst_sync;
  logic                 reset_n;        // rst_n, released on CLK
  logic [5:0]           cycle;
  logic [5:0]           cycle_next;
  logic [1:0]           step_next;
  logic signed [11:0]   raw;
  logic signed [11:0]   raw_next;
  logic                 d_plus;         // D = +1
  logic                 d_minus;        // D = -1
  logic                 decide;

  // CLOCK GATE
  // The ungated branch has a small buffer of its own, so the tree that the flow builds
  // behind the gate stands still in power-down. The gate's latch is open while CLK is
  // low, and a gated edge comes only while PD_A was low before it.
  assign clock_on = !pd_a;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__clkbuf_1 free_buffer (.A(clk), .X(clk_free));
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk_free), .GATE(clock_on), .GCLK(clk_gated));
`else
  logic gate_open;

  assign clk_free = clk;

  always_latch
    if (!clk_free) gate_open <= clock_on;

  assign clk_gated = clk_free && gate_open;
`endif

  // PD SYNCHRONISER
  // The sequence reads the first stage, so it returns to track on the edge that raises
  // PD_A. That stage has a whole CLK period to settle.
  always_ff @(posedge clk_free or negedge rst_n) begin
    if (!rst_n) pd_sync <= '0;
    else        pd_sync <= {pd_sync[SyncDepth-2:0], pd};
  end

  assign pd_a    = pd_sync[SyncDepth-1];
  assign pd_next = pd_sync[SyncDepth-2];

  // RESET SYNCHRONISER
  // It sits behind the gate. RST_N low clears the PD synchroniser as well, which opens
  // the gate, so the release still gets its two edges.
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[SyncDepth-2:0], 1'b1};
  end

  assign reset_n = rst_sync[SyncDepth-1];

  // SEQUENCE
  assign cycle_next = (cycle == LastCycle) ? 6'd0 : cycle + 6'd1;
  assign step_next  = 2'(cycle_next - 6'(TrackLast + 1));
  assign decide     = p1;

  // RSD DECISION
  // cmp_h high with cmp_l low cannot come from a working stage, and it counts as D = +1.
  assign d_plus  = cmp_h;
  assign d_minus = !cmp_h && !cmp_l;

  // Each bit doubles the sum so far, which weighs D_k by 2^(10-k) after the tenth.
  assign raw_next = (raw <<< 1) + 12'(d_plus) - 12'(d_minus);

  // The synchroniser takes the first CLK edges after the release of rst_n while the
  // controller is held in track, so the count starts at its depth. DRDY then still
  // follows the 50th edge from the release, as every converter bench expects. Entering
  // power-down loads the same state, and the gate gives the first edge after the wake two
  // edges after PD falls, so the first DRDY follows the 50th edge from there too.
  always_ff @(posedge clk_gated or negedge reset_n) begin
    if (!reset_n) begin
      cycle <= 6'(SyncDepth);
      p_s   <= 1'b1;
      p1    <= 1'b0;
      p2    <= 1'b0;
      p3    <= 1'b0;
      p4    <= 1'b0;
    end else if (pd_next) begin
      cycle <= 6'(SyncDepth);
      p_s   <= 1'b1;
      p1    <= 1'b0;
      p2    <= 1'b0;
      p3    <= 1'b0;
      p4    <= 1'b0;
    end else begin
      cycle <= cycle_next;
      p_s   <= (cycle_next <= TrackLast);
      p1    <= (cycle_next > TrackLast) && (step_next == 2'd0);
      p2    <= (cycle_next > TrackLast) && (step_next == 2'd1);
      p3    <= (cycle_next > TrackLast) && (step_next == 2'd2);
      p4    <= (cycle_next > TrackLast) && (step_next == 2'd3);
    end
  end

  // A conversion cut short by power-down gives no DRDY and leaves CODE as it was.
  always_ff @(posedge clk_gated or negedge reset_n) begin
    if (!reset_n) begin
      raw  <= '0;
      up   <= 1'b0;
      dn   <= 1'b0;
      code <= '0;
      drdy <= 1'b0;
    end else begin
      drdy <= 1'b0;
      if (p_s || pd_next) begin
        raw <= '0;
        up  <= 1'b0;
        dn  <= 1'b0;
      end else if (decide) begin
        raw <= raw_next;
        up  <= d_plus;
        dn  <= d_minus;
        if (cycle == LastCycle) begin
          code <= to_code(raw_next);
          drdy <= 1'b1;
        end
      end
    end
  end

  // CORRECTION
  // The sum spans -1023 to +1023 in half-LSB steps. The clamp keeps a code
  // that an upset register could push past the ends from wrapping.
  function automatic logic [9:0] to_code(input logic signed [11:0] sum);
    logic signed [12:0] shifted;
    shifted = (13'(sum) + 13'sd1024) >>> 1;
    if (shifted < 0)         return 10'd0;
    else if (shifted > 1023) return 10'd1023;
    else                     return shifted[9:0];
  endfunction

endmodule
