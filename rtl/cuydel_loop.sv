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
  parameter int HOST_HALF = 500    // 1 GHz: the load leaves 3 to 4 ns after the first gated update
) (
  input  logic [3:0]  loop_in,    // clk_upd rst_n dec bias_ready
  output logic [19:0] loop_out,   // cycle_done lock oor sel_e sel_o position div_rst tails_on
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

  assign {clk_upd, rst_n, dec, bias_ready} = loop_in;
  assign loop_out = {cycle_done, lock, oor, sel_e, sel_o, position, div_rst, tails_on};
  assign loop_wo  = wo;

  // codes rest at PRESET through reset, so that the path has settled there before the load
  cuydel_logic #(
    .BIASWAIT       (BIASWAIT),
    .RESET_POSITION (PRESET)
  ) logic_top (
    .clk_upd      (clk_upd),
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
  // Host
  // ----------------------------------------------------------------------------------------------------------

  // The host clock stops once the load has been taken, so that the co-simulation has no internal events for
  // the rest of the run. At 1 GHz the load leaves half an update before the next update edge, so with a bias
  // wait of 2 it is taken before the divider clear ends at any phase of the update clock; at 500 MHz it could
  // leave on that edge and wait a whole update more (tb/test_loop_wrapper.sv).
  logic [1:0] host_step;
  logic       host_done;

  initial begin
    host_clk = 1'b0;
    while (host_done !== 1'b1) #(HOST_HALF) host_clk = !host_clk;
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

  // cycle_done rises two updates after the position, since LOCK, first enters a code in the same direction
  // as it did before: one whole limit cycle has then passed, and the transistor deck stops on it to save CPU.
  // A loss of lock clears the entries.
  // The bench measures the cycle again from the waveforms and fails a run that stopped short.
  localparam int ENTRIES = 16;

  logic [8:0] seen_position;
  logic [9:0] entries [ENTRIES];
  logic [4:0] entry_count;
  logic [9:0] entry;
  logic       entered;
  logic       closed;
  logic [1:0] after_close;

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
      after_close   <= 2'd0;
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
      if (closed && after_close != 2'd2) after_close <= after_close + 2'd1;
    end
  end

  assign cycle_done = (after_close == 2'd2);

endmodule
