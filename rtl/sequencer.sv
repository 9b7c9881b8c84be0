// ------------------------------------------------------------------------------------------------------------
// sequencer.sv   Start-up, search, back-off, tracking and standby
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer #(
  parameter int RESET_POSITION = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       standby,
  input  logic       late,
  input  logic       step_up,
  input  logic       step_down,
  input  logic       codes_ready,
  input  logic [1:0] guard,
  input  logic [3:0] threshold_track,
  input  logic [3:0] threshold_relock,
  input  logic [3:0] run_lol,
  input  logic [7:0] wake_wait,
  input  logic [7:0] bias_wait,
  input  logic       load,
  input  logic [8:0] load_position,
  input  logic       clear_flags,
  output logic [3:0] state,
  output logic [8:0] position,
  output logic       jump,
  output logic [3:0] threshold,
  output logic       filter_enable,
  output logic       lock,
  output logic       lol,
  output logic       oor,
  output logic       frozen,
  output logic       div_rst
);

  // ----------------------------------------------------------------------------------------------------------
  // States
  // ----------------------------------------------------------------------------------------------------------

  localparam logic [3:0] BIAS    = 4'd0;
  localparam logic [3:0] CLEAR   = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] RETURN  = 4'd3;
  localparam logic [3:0] BACKOFF = 4'd4;
  localparam logic [3:0] TRACK   = 4'd5;
  localparam logic [3:0] STANDBY = 4'd6;
  localparam logic [3:0] WAKE    = 4'd7;
  localparam logic [3:0] HOLD    = 4'd8;
  localparam logic [3:0] COLD    = 4'd9;

  // search phases
  localparam logic [1:0] MOVE = 2'd0;
  localparam logic [1:0] WAIT = 2'd1;
  localparam logic [1:0] VOTE = 2'd2;

  localparam int POSITION_LAST  = 479;
  localparam int INTERVAL_LAST  = 14;
  localparam int CLEAR_UPDATES  = 2;
  localparam int SETTLE_UPDATES = 2;

  // ----------------------------------------------------------------------------------------------------------
  // Split move
  // ----------------------------------------------------------------------------------------------------------

  // A boundary step moves 15, 2 and 15 units, so that on each update the side losing current keeps the
  // majority, or nearly so, and the output's sign holds between the two taps' edges.
  logic [1:0] split;
  logic [4:0] split_units;

  assign split_units = (split == 2'd1) ? 5'd2 : 5'd15;

  // ----------------------------------------------------------------------------------------------------------
  // Search record
  // ----------------------------------------------------------------------------------------------------------

  logic [1:0] phase;
  logic [7:0] count;
  logic [3:0] votes;
  logic [3:0] late_votes;
  logic       sample;
  logic       sample_valid;
  logic       rising_found;
  logic [3:0] rising_at;
  logic       falling_found;
  logic [3:0] falling_at;
  logic       loaded;
  logic       relock;
  logic [3:0] interval;
  logic [3:0] late_total;
  logic       sample_now;

  assign interval   = position[8:5];
  assign late_total = late_votes + 4'(late);
  assign sample_now = ({late_total, 1'b0} > {1'b0, threshold_track});

  // rising change: the reference turns from late to early against the returned edge
  logic rising_now;
  logic falling_now;

  assign rising_now  = sample_valid && !sample && sample_now;
  assign falling_now = sample_valid && sample && !sample_now;

  // twice the distance, a 3% duty allowance on it (d/16) and one interval must fit in the line
  function automatic logic span_too_short(input logic [3:0] intervals);
    int units;
    units = 32 * int'(intervals);
    return (2 * units + units / 16 + 32 > POSITION_LAST + 1);
  endfunction

  // ----------------------------------------------------------------------------------------------------------
  // Threshold in force
  // ----------------------------------------------------------------------------------------------------------

  assign threshold     = (lock || !relock) ? threshold_track : threshold_relock;
  assign filter_enable = (state == TRACK);
  assign frozen        = (state == STANDBY) || (state == COLD);

  // ----------------------------------------------------------------------------------------------------------
  // Tracking steps and lock
  // ----------------------------------------------------------------------------------------------------------

  logic       stepped;
  logic       last_valid;
  logic       last_up;
  logic       reversal;
  logic [4:0] run;
  logic [4:0] run_next;

  assign stepped  = step_up || step_down;
  assign reversal = stepped && last_valid && (step_up != last_up);
  assign run_next = run + 5'd1;

  // ----------------------------------------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------------------------------------

  task automatic start_tracking(input logic from_relock);
    state      <= TRACK;
    relock     <= from_relock;
    lock       <= 1'b0;
    last_valid <= 1'b0;
    run        <= '0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= BIAS;
      position      <= 9'(RESET_POSITION);
      jump          <= 1'b0;
      phase         <= WAIT;
      split         <= '0;
      count         <= '0;
      votes         <= '0;
      late_votes    <= '0;
      sample        <= 1'b0;
      sample_valid  <= 1'b0;
      rising_found  <= 1'b0;
      rising_at     <= '0;
      falling_found <= 1'b0;
      falling_at    <= '0;
      loaded        <= 1'b0;
      relock        <= 1'b0;
      lock          <= 1'b0;
      lol           <= 1'b0;
      oor           <= 1'b0;
      last_valid    <= 1'b0;
      last_up       <= 1'b0;
      run           <= '0;
    end else begin
      jump <= 1'b0;

      case (state)

        // bias settles; counted in clean updates
        BIAS: begin
          count <= count + 8'd1;
          if (count + 8'd1 >= bias_wait) begin
            state <= CLEAR;
            count <= '0;
          end
        end

        // divider clear, then the search or the loaded position
        CLEAR: begin
          count <= count + 8'd1;
          if (count == 8'(CLEAR_UPDATES)) begin
            count <= '0;
            if (loaded) begin
              loaded <= 1'b0;
              start_tracking(1'b1);
            end else begin
              state         <= SEARCH;
              position      <= {2'b00, guard, 5'd0};
              jump          <= 1'b1;
              phase         <= WAIT;
              sample_valid  <= 1'b0;
              rising_found  <= 1'b0;
              falling_found <= 1'b0;
            end
          end
        end

        // boundary by boundary from the guard: settle, vote, move
        SEARCH: begin
          case (phase)
            WAIT: begin
              count <= count + 8'd1;
              if (count + 8'd1 >= 8'(SETTLE_UPDATES)) begin
                phase      <= VOTE;
                count      <= '0;
                votes      <= '0;
                late_votes <= '0;
              end
            end

            VOTE: begin
              votes      <= votes + 4'd1;
              late_votes <= late_total;
              if (votes + 4'd1 >= threshold_track) begin
                sample       <= sample_now;
                sample_valid <= 1'b1;
                phase        <= MOVE;
                split        <= '0;

                if (rising_now && !rising_found) begin
                  rising_found <= 1'b1;
                  rising_at    <= interval;
                  if (falling_found) begin
                    oor   <= oor || span_too_short(interval - falling_at);
                    state <= BACKOFF;
                  end else if (interval == 4'(INTERVAL_LAST)) begin
                    oor   <= 1'b1;
                    state <= BACKOFF;
                  end
                end else if (falling_now && rising_found) begin
                  oor   <= oor || span_too_short(interval - rising_at);
                  state <= RETURN;
                end else begin
                  if (falling_now) begin
                    falling_found <= 1'b1;
                    falling_at    <= interval;
                  end
                  if (interval == 4'(INTERVAL_LAST)) begin
                    oor   <= 1'b1;
                    state <= rising_found ? RETURN : HOLD;
                  end
                end
              end
            end

            default: begin
              if (codes_ready) begin
                position <= position + 9'(split_units);
                split    <= split + 2'd1;
                if (split == 2'd2) begin
                  phase <= WAIT;
                  count <= '0;
                end
              end
            end
          endcase
        end

        // back down to the rising change, in split moves without votes
        RETURN: begin
          if (codes_ready) begin
            if (interval == rising_at && position[4:0] == 5'd0) begin
              state <= BACKOFF;
            end else begin
              position <= position - 9'(split_units);
              split    <= (split == 2'd2) ? 2'd0 : split + 2'd1;
            end
          end
        end

        // half an interval below the change, one unit an update
        BACKOFF: begin
          split <= '0;
          if (codes_ready) begin
            if (position == {rising_at, 5'd0} - 9'd16) start_tracking(1'b0);
            else                                      position <= position - 9'd1;
          end
        end

        // the filter moves P; lock at the first reversal, loss of lock after a run one way
        TRACK: begin
          if (step_up) begin
            if (position == 9'(POSITION_LAST)) oor <= 1'b1;
            else                               position <= position + 9'd1;
          end else if (step_down) begin
            if (position == 9'd0) oor <= 1'b1;
            else                  position <= position - 9'd1;
          end

          if (stepped) begin
            last_valid <= 1'b1;
            last_up    <= step_up;
            if (reversal) begin
              lock   <= 1'b1;
              relock <= 1'b0;
              run    <= 5'd1;
            end else if (lock) begin
              if (run_next >= {1'b0, run_lol}) begin
                lock   <= 1'b0;
                lol    <= 1'b1;
                relock <= 1'b1;
                run    <= '0;
              end else begin
                run <= run_next;
              end
            end
          end
        end

        // codes held, clock about to stop
        STANDBY, COLD: count <= '0;

        // clean updates after the gate reopens
        WAKE: begin
          count <= count + 8'd1;
          if (count + 8'd1 >= wake_wait) begin
            count <= '0;
            start_tracking(1'b1);
          end
        end

        // no change pair in range: P parked, flag raised
        default: ;
      endcase

      // standby
      if (standby) begin
        lock <= 1'b0;
        if (state == TRACK || state == WAKE || state == STANDBY) begin
          state  <= STANDBY;
          relock <= 1'b1;
        end else begin
          state  <= COLD;
        end
      end else if (state == STANDBY) begin
        state <= WAKE;
        count <= '0;
      end else if (state == COLD) begin
        state <= BIAS;
        count <= '0;
      end

      // loaded position, taken at once; before the search it replaces it
      if (load) begin
        position <= load_position;
        jump     <= 1'b1;
        if (state == BIAS || state == COLD || (state == CLEAR && count != 8'(CLEAR_UPDATES))) begin
          loaded <= 1'b1;
        end else if (state != STANDBY && state != WAKE && !standby) begin
          start_tracking(1'b1);
        end
      end

      if (clear_flags) begin
        oor <= 1'b0;
        lol <= 1'b0;
      end
    end
  end

  // divider clear, launched on the falling edge so that the divider's one-shot sees it mid-period
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) div_rst <= 1'b0;
    else        div_rst <= (state == CLEAR) && (count < 8'(CLEAR_UPDATES));
  end

endmodule
