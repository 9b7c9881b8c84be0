// ------------------------------------------------------------------------------------------------------------
// cuydel_loop.sv   Loop logic wrapped for ngspice co-simulation
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

// Each side is a vector of at most 32 bits, so that the co-simulation shim and both simulators see the same
// bit order. The wrapper plays the host: it writes P = PRESET through the register port and loads it, so
// the loop tracks from PRESET at the relock threshold once the bias wait and the divider clear are over.
module cuydel_loop #(
  parameter int PRESET    = 240,
  parameter int BIASWAIT  = 2,
  parameter int HOST_HALF = 500,   // 1 GHz: the load leaves 3 to 4 ns after the first gated update
  parameter int WARM      = 0,     // 1: a run from a saved state, tracking from the first update it takes
  parameter int SETTLE    = 5000   // warm start: no update edge reaches the logic before this time
) (
  input  logic [3:0]  loop_in,    // clk_upd rst_n dec bias_ready
  output logic [20:0] loop_out,   // tracking cycle_done lock oor sel_e sel_o position div_rst tails_on
  output logic [31:0] loop_wo     // wo
);

  logic        clk_upd;
  logic        rst_n;
  logic        dec;
  logic        bias_ready;
  logic        lock;
  logic        oor;
  logic [2:0]  sel_e;
  logic [2:0]  sel_o;
  logic [31:0] wo;
  logic [8:0]  position;
  logic [3:0]  state;
  logic        div_rst;
  logic        tails_on;
  logic        host_clk;
  logic        host_write;
  logic [3:0]  host_address;
  logic [15:0] host_wdata;
  logic [15:0] host_rdata;
  logic        cycle_done;
  logic        logic_clk;
  logic        handed     = (WARM == 0);
  logic        tracking;

  // sequencer states the wrapper watches
  localparam logic [3:0] CLEAR = 4'd1;
  localparam logic [3:0] TRACK = 4'd5;

  assign {clk_upd, rst_n, dec, bias_ready} = loop_in;

  // codes rest at PRESET through reset, so that the path has settled there before the load
  cuydel_logic #(
    .BIASWAIT       (BIASWAIT),
    .RESET_POSITION (PRESET)
  ) logic_top (
    .clk_upd      (logic_clk),
    .rst_n        (rst_n),
    .dec          (dec),
    .bias_ready   (bias_ready),
    .standby      (1'b0),
    .host_clk     (host_clk),
    .host_write   (host_write),
    .host_address (host_address),
    .host_wdata   (host_wdata),
    .host_rdata   (host_rdata),
    .lock         (lock),
    .oor          (oor),
    .sel_e        (sel_e),
    .sel_o        (sel_o),
    .wo           (wo),
    .position     (position),
    .state        (state),
    .div_rst      (div_rst),
    .tails_on     (tails_on)
  );

  // ----------------------------------------------------------------------------------------------------------
  // Pins
  // ----------------------------------------------------------------------------------------------------------

  // d_cosim holds every output at zero from the operating point until the logic's first output arrives. In a
  // warm start each control bit therefore goes out as its difference from the preset's level, and the deck
  // inverts those that rest high, so the pins keep the preset's levels from the first instant. They also stay
  // there until the logic takes the update clock, which hides the divider clear of its start.
  logic [2:0]  rest_sel_e;
  logic [2:0]  rest_sel_o;
  logic [31:0] rest_wo;
  logic [2:0]  out_sel_e;
  logic [2:0]  out_sel_o;
  logic [31:0] out_wo;
  logic        out_div_rst;
  logic        out_tails_on;

  position_map rest_map (
    .position (9'(PRESET)),
    .sel_e    (rest_sel_e),
    .sel_o    (rest_sel_o),
    .wo       (rest_wo)
  );

  always_comb begin
    if (WARM == 0)
      {out_sel_e, out_sel_o, out_wo, out_div_rst, out_tails_on} = {sel_e, sel_o, wo, div_rst, tails_on};
    else if (!handed)
      {out_sel_e, out_sel_o, out_wo, out_div_rst, out_tails_on} = '0;
    else
      {out_sel_e, out_sel_o, out_wo, out_div_rst, out_tails_on} =
          {sel_e ^ rest_sel_e, sel_o ^ rest_sel_o, wo ^ rest_wo, div_rst, !tails_on};
  end

  assign tracking = handed && (state == TRACK);
  assign loop_out = {tracking, cycle_done, lock, oor, out_sel_e, out_sel_o, position, out_div_rst, out_tails_on};
  assign loop_wo  = out_wo;

  // ----------------------------------------------------------------------------------------------------------
  // Warm start
  // ----------------------------------------------------------------------------------------------------------

  // From a saved state the bias is up and the divider runs in phase with the reference, so the logic's own
  // start (gate, bias wait, divider clear and the preset's load) runs on a 50 GHz clock of the wrapper
  // within the first nanosecond, and its outputs stay at the reset codes meanwhile, which costs the analog
  // side no time point. The update clock is handed over while low, at SETTLE or later, so that the first
  // decision the logic keeps was sampled on the preset's codes after a round trip of the spine.
  localparam int START_HALF  = 10;
  localparam int START_EDGES = 64;

  logic start_clk = 1'b0;

  assign logic_clk = handed ? clk_upd : start_clk;

  initial begin
    if (WARM != 0) begin
      wait (rst_n === 1'b1);
      // bias wait and clear only, since an edge in tracking would count the decision the sampler held
      for (int count = 0; count < START_EDGES && state <= CLEAR; count++) begin
        #(START_HALF) start_clk = 1'b1;
        #(START_HALF) start_clk = 1'b0;
      end
      if (state == TRACK && position == 9'(PRESET)) begin
        if ($time < SETTLE) #(SETTLE - $time);
        wait (clk_upd === 1'b0);
        handed = 1'b1;
      end else begin
        $display("cuydel_loop: no tracking from P = %0d after %0d start edges (state %0d, P = %0d)",
                 PRESET, START_EDGES, state, position);
      end
    end
  end

  // ----------------------------------------------------------------------------------------------------------
  // Host
  // ----------------------------------------------------------------------------------------------------------

  // The host clock stops once the load has been taken, so that the co-simulation has no internal events for
  // the rest of the run. At 1 GHz the load leaves half an update before the next update edge, so with a bias
  // wait of 2 it is taken before the divider clear ends at any phase of the update clock; at 500 MHz it could
  // leave on that edge and wait a whole update more (tb/test_loop_wrapper.sv). A warm start runs it at twice
  // the start clock, so that the register block sees the update side alive.
  localparam int HOST_STEP = (WARM != 0) ? START_HALF / 2 : HOST_HALF;

  logic [1:0] host_step;
  logic       host_done;

  initial begin
    host_clk = 1'b0;
    while (host_done !== 1'b1) #(HOST_STEP) host_clk = !host_clk;
  end

  // preset, then load, then wait for the request to be taken
  always_ff @(posedge host_clk or negedge rst_n) begin
    if (!rst_n) begin
      host_step    <= 2'd0;
      host_done    <= 1'b0;
      host_write   <= 1'b0;
      host_address <= 4'd0;
      host_wdata   <= 16'd0;
    end else begin
      host_write <= 1'b0;
      case (host_step)
        2'd0, 2'd1: begin
          host_step    <= host_step + 2'd1;
          host_write   <= 1'b1;
          host_address <= (host_step == 2'd0) ? 4'd2 : 4'd0;
          host_wdata   <= (host_step == 2'd0) ? 16'(PRESET) : 16'd1;
        end
        2'd2: begin
          host_step    <= 2'd3;
          host_address <= 4'd8;
        end
        default: if (!host_rdata[5]) host_done <= 1'b1;
      endcase
    end
  end

  // ----------------------------------------------------------------------------------------------------------
  // Limit-cycle monitor
  // ----------------------------------------------------------------------------------------------------------

  // cycle_done rises on the update edge that sees the position, since LOCK, enter a code in the same
  // direction as it did before: one whole limit cycle has then passed, and the transistor deck stops on it to
  // save CPU. The bench reads P at each update edge, before that edge's own move, so the closing change is
  // already in its waveforms. A loss of lock clears the entries.
  // The bench measures the cycle again from the waveforms and fails a run that stopped short.
  localparam int ENTRIES = 16;

  logic [8:0] seen_position;
  logic [9:0] entries [ENTRIES];
  logic [4:0] entry_count;
  logic [9:0] entry;
  logic       entered;
  logic       closed;

  assign entry = {position > seen_position, position};

  always_comb begin
    entered = 1'b0;
    for (int i = 0; i < ENTRIES; i++)
      if (i < int'(entry_count) && entries[i] == entry) entered = 1'b1;
  end

  always_ff @(posedge clk_upd or negedge rst_n) begin
    if (!rst_n) begin
      seen_position <= 9'(PRESET);
      entry_count   <= 5'd0;
      closed        <= 1'b0;
      for (int i = 0; i < ENTRIES; i++) entries[i] <= 10'd0;
    end else begin
      seen_position <= position;
      if (!lock && !closed)
        entry_count <= 5'd0;
      else if (lock && !closed && position != seen_position) begin
        if (entered)
          closed <= 1'b1;
        else if (int'(entry_count) < ENTRIES) begin
          entries[entry_count] <= entry;
          entry_count          <= entry_count + 5'd1;
        end
      end
    end
  end

  assign cycle_done = closed;

endmodule
