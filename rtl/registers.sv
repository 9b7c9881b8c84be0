// ------------------------------------------------------------------------------------------------------------
// registers.sv   Host register block and its update-clock crossing
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module registers #(
  parameter int BIASWAIT     = 125,
  parameter int ALIVE_CYCLES = 8
) (
  // host side
  input  logic        host_clk,
  input  logic        rst_n,
  input  logic        host_write,
  input  logic [3:0]  host_address,
  input  logic [15:0] host_wdata,
  output logic [15:0] host_rdata,

  // update side
  input  logic        clk,
  input  logic [8:0]  position,
  input  logic [3:0]  state,
  input  logic        lock,
  input  logic        oor,
  input  logic        lol,
  output logic [1:0]  guard,
  output logic [8:0]  preset,
  output logic [3:0]  threshold_track,
  output logic [3:0]  threshold_relock,
  output logic [3:0]  run_lol,
  output logic [7:0]  wake_wait,
  output logic [7:0]  bias_wait,
  output logic        load,
  output logic        clear_flags
);

  // ----------------------------------------------------------------------------------------------------------
  // Map
  // ----------------------------------------------------------------------------------------------------------

  localparam logic [3:0] CONTROL   = 4'd0;
  localparam logic [3:0] GUARD     = 4'd1;
  localparam logic [3:0] PRESET    = 4'd2;
  localparam logic [3:0] TH_TRACK  = 4'd3;
  localparam logic [3:0] TH_RELOCK = 4'd4;
  localparam logic [3:0] RUN_LOL   = 4'd5;
  localparam logic [3:0] WAKEWAIT  = 4'd6;
  localparam logic [3:0] BIASWAIT_ = 4'd7;
  localparam logic [3:0] STATUS    = 4'd8;
  localparam logic [3:0] POSITION  = 4'd9;

  localparam logic [1:0] GUARD_RESET     = 2'd2;
  localparam logic [8:0] PRESET_RESET    = 9'd240;
  localparam logic [3:0] TRACK_RESET     = 4'd4;
  localparam logic [3:0] RELOCK_RESET    = 4'd2;
  localparam logic [3:0] RUN_LOL_RESET   = 4'd8;
  localparam logic [7:0] WAKEWAIT_RESET  = 8'd8;
  localparam logic [7:0] BIASWAIT_RESET  = 8'(BIASWAIT);

  // value held within low..high; the flag tells that it had to be
  function automatic logic [15:0] clamp(input logic [15:0] value, input int low, input int high);
    if (int'(value) < low)  return 16'(low);
    if (int'(value) > high) return 16'(high);
    return value;
  endfunction

  // ----------------------------------------------------------------------------------------------------------
  // Host staging
  // ----------------------------------------------------------------------------------------------------------

  logic [1:0]  staged_guard;
  logic [8:0]  staged_preset;
  logic [3:0]  staged_track;
  logic [3:0]  staged_relock;
  logic [3:0]  staged_run;
  logic [7:0]  staged_wake;
  logic [7:0]  staged_bias;
  logic        staged_load;
  logic        staged_clear;
  logic        dirty;
  logic        clamped;
  logic [15:0] written;
  logic [15:0] held;

  // request crossing
  logic        request;
  logic [1:0]  request_done_meta;
  logic        busy;
  logic        alive;
  logic        launch;

  // frozen copy that the update side takes
  logic [1:0]  transfer_guard;
  logic [8:0]  transfer_preset;
  logic [3:0]  transfer_track;
  logic [3:0]  transfer_relock;
  logic [3:0]  transfer_run;
  logic [7:0]  transfer_wake;
  logic [7:0]  transfer_bias;
  logic        transfer_load;
  logic        transfer_clear;

  assign written = host_wdata;
  assign busy    = (request != request_done_meta[1]);

  // Writes made while the update clock is stopped stay staged and merge, and go over as one request once
  // the clock runs, because a request launched into a stopped clock could only be followed by a second one.
  assign launch  = dirty && !busy && alive;

  always_comb begin
    case (host_address)
      GUARD:     held = clamp(written, 0, 3);
      PRESET:    held = clamp(written, 0, 479);
      TH_TRACK:  held = clamp(written, 4, 15);
      TH_RELOCK: held = clamp(written, 2, 15);
      RUN_LOL:   held = clamp(written, 1, 15);
      WAKEWAIT:  held = clamp(written, 1, 255);
      BIASWAIT_: held = clamp(written, 1, 255);
      default:   held = written;
    endcase
  end

  always_ff @(posedge host_clk or negedge rst_n) begin
    if (!rst_n) begin
      staged_guard    <= GUARD_RESET;
      staged_preset   <= PRESET_RESET;
      staged_track    <= TRACK_RESET;
      staged_relock   <= RELOCK_RESET;
      staged_run      <= RUN_LOL_RESET;
      staged_wake     <= WAKEWAIT_RESET;
      staged_bias     <= BIASWAIT_RESET;
      staged_load     <= 1'b0;
      staged_clear    <= 1'b0;
      dirty           <= 1'b0;
      clamped         <= 1'b0;
      request         <= 1'b0;
      transfer_guard  <= GUARD_RESET;
      transfer_preset <= PRESET_RESET;
      transfer_track  <= TRACK_RESET;
      transfer_relock <= RELOCK_RESET;
      transfer_run    <= RUN_LOL_RESET;
      transfer_wake   <= WAKEWAIT_RESET;
      transfer_bias   <= BIASWAIT_RESET;
      transfer_load   <= 1'b0;
      transfer_clear  <= 1'b0;
    end else begin

      // launch: the copy holds still until the update side answers
      if (launch) begin
        transfer_guard  <= staged_guard;
        transfer_preset <= staged_preset;
        transfer_track  <= staged_track;
        transfer_relock <= staged_relock;
        transfer_run    <= staged_run;
        transfer_wake   <= staged_wake;
        transfer_bias   <= staged_bias;
        transfer_load   <= staged_load;
        transfer_clear  <= staged_clear;
        staged_load     <= 1'b0;
        staged_clear    <= 1'b0;
        dirty           <= 1'b0;
        request         <= !request;
      end

      // writes, after the launch so that one on the same cycle is kept for the next request
      if (host_write && host_address <= BIASWAIT_) begin
        dirty <= 1'b1;
        if (held != written && host_address != CONTROL) clamped <= 1'b1;
        case (host_address)
          CONTROL: begin
            if (written[0]) staged_load  <= 1'b1;
            if (written[1]) begin
              staged_clear <= 1'b1;
              clamped      <= 1'b0;
            end
          end
          GUARD:     staged_guard  <= held[1:0];
          PRESET:    staged_preset <= held[8:0];
          TH_TRACK:  staged_track  <= held[3:0];
          TH_RELOCK: staged_relock <= held[3:0];
          RUN_LOL:   staged_run    <= held[3:0];
          WAKEWAIT:  staged_wake   <= held[7:0];
          default:   staged_bias   <= held[7:0];
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------------------------------------
  // Update side: request taken
  // ----------------------------------------------------------------------------------------------------------

  logic [1:0] request_meta;
  logic       request_done;
  logic       take;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) request_meta <= 2'b00;
    else        request_meta <= {request_meta[0], request};
  end

  assign take = (request_meta[1] != request_done);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request_done     <= 1'b0;
      guard            <= GUARD_RESET;
      preset           <= PRESET_RESET;
      threshold_track  <= TRACK_RESET;
      threshold_relock <= RELOCK_RESET;
      run_lol          <= RUN_LOL_RESET;
      wake_wait        <= WAKEWAIT_RESET;
      bias_wait        <= BIASWAIT_RESET;
      load             <= 1'b0;
      clear_flags      <= 1'b0;
    end else begin
      load        <= 1'b0;
      clear_flags <= 1'b0;
      if (take) begin
        request_done     <= request_meta[1];
        guard            <= transfer_guard;
        preset           <= transfer_preset;
        threshold_track  <= transfer_track;
        threshold_relock <= transfer_relock;
        run_lol          <= transfer_run;
        wake_wait        <= transfer_wake;
        bias_wait        <= transfer_bias;
        load             <= transfer_load;
        clear_flags      <= transfer_clear;
      end
    end
  end

  always_ff @(posedge host_clk or negedge rst_n) begin
    if (!rst_n) request_done_meta <= 2'b00;
    else        request_done_meta <= {request_done_meta[0], request_done};
  end

  // ----------------------------------------------------------------------------------------------------------
  // Clock alive
  // ----------------------------------------------------------------------------------------------------------

  // a Gray count of updates, so that a host clock at any ratio sees it move while the clock runs
  logic [2:0] beat_count;
  logic [2:0] beat_next;
  logic [2:0] beat;
  logic [2:0] beat_meta [2];
  logic [2:0] beat_seen;
  logic [7:0] quiet;

  assign beat_next = beat_count + 3'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beat_count <= '0;
      beat       <= '0;
    end else begin
      beat_count <= beat_next;
      beat       <= beat_next ^ (beat_next >> 1);
    end
  end

  always_ff @(posedge host_clk or negedge rst_n) begin
    if (!rst_n) begin
      beat_meta[0] <= '0;
      beat_meta[1] <= '0;
      beat_seen    <= '0;
      quiet        <= 8'(ALIVE_CYCLES);
    end else begin
      beat_meta[0] <= beat;
      beat_meta[1] <= beat_meta[0];
      beat_seen    <= beat_meta[1];
      if (beat_meta[1] != beat_seen)      quiet <= '0;
      else if (quiet != 8'(ALIVE_CYCLES)) quiet <= quiet + 8'd1;
    end
  end

  assign alive = (quiet != 8'(ALIVE_CYCLES));

  // ----------------------------------------------------------------------------------------------------------
  // Snapshot
  // ----------------------------------------------------------------------------------------------------------

  // P and the state are taken on one update edge and held until the host has copied them, so a read never
  // mixes bits from two updates
  logic        snap_request;
  logic [1:0]  snap_request_meta;
  logic        snap_done;
  logic [1:0]  snap_done_meta;
  logic [8:0]  snap_position;
  logic [3:0]  snap_state;
  logic        snap_lock;
  logic        snap_oor;
  logic        snap_lol;
  logic [8:0]  read_position;
  logic [3:0]  read_state;
  logic        read_lock;
  logic        read_oor;
  logic        read_lol;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      snap_request_meta <= 2'b00;
      snap_done         <= 1'b0;
      snap_position     <= '0;
      snap_state        <= '0;
      snap_lock         <= 1'b0;
      snap_oor          <= 1'b0;
      snap_lol          <= 1'b0;
    end else begin
      snap_request_meta <= {snap_request_meta[0], snap_request};
      if (snap_request_meta[1] != snap_done) begin
        snap_done     <= snap_request_meta[1];
        snap_position <= position;
        snap_state    <= state;
        snap_lock     <= lock;
        snap_oor      <= oor;
        snap_lol      <= lol;
      end
    end
  end

  always_ff @(posedge host_clk or negedge rst_n) begin
    if (!rst_n) begin
      snap_done_meta <= 2'b00;
      snap_request   <= 1'b0;
      read_position  <= '0;
      read_state     <= '0;
      read_lock      <= 1'b0;
      read_oor       <= 1'b0;
      read_lol       <= 1'b0;
    end else begin
      snap_done_meta <= {snap_done_meta[0], snap_done};
      if (snap_done_meta[1] == snap_request) begin
        read_position <= snap_position;
        read_state    <= snap_state;
        read_lock     <= snap_lock;
        read_oor      <= snap_oor;
        read_lol      <= snap_lol;
        snap_request  <= !snap_request;
      end
    end
  end

  // ----------------------------------------------------------------------------------------------------------
  // Read
  // ----------------------------------------------------------------------------------------------------------

  always_comb begin
    case (host_address)
      GUARD:     host_rdata = 16'(staged_guard);
      PRESET:    host_rdata = 16'(staged_preset);
      TH_TRACK:  host_rdata = 16'(staged_track);
      TH_RELOCK: host_rdata = 16'(staged_relock);
      RUN_LOL:   host_rdata = 16'(staged_run);
      WAKEWAIT:  host_rdata = 16'(staged_wake);
      BIASWAIT_: host_rdata = 16'(staged_bias);
      STATUS:    host_rdata = {4'd0, read_state, 2'd0, dirty || busy, clamped, alive, read_lol, read_oor,
                               read_lock && alive};
      POSITION:  host_rdata = 16'(read_position);
      default:   host_rdata = 16'd0;
    endcase
  end

endmodule
