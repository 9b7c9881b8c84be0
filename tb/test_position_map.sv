// ------------------------------------------------------------------------------------------------------------
// test_position_map.sv   Self-checking testbench for map, filter and tracker
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

// Run with `vvp -N`, so that the $stop taken on a failure gives a non-zero exit code.
module test_position_map;

  localparam int PERIOD = 10000;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0t ps: %s", $time, what);
    end
  endtask

  // ----------------------------------------------------------------------------------------------------------
  // Reference map
  // ----------------------------------------------------------------------------------------------------------

  function automatic int units_odd(input int p);
    int k = p / 32;
    int f = p % 32;
    return (k % 2 == 1) ? 32 - f : f;
  endfunction

  function automatic logic [31:0] thermometer(input int n);
    return 32'((64'd1 << n) - 64'd1);
  endfunction

  // position seen by the line, in units; a side with no weight adds nothing
  function automatic int effective(input logic [2:0] sel_e, input logic [2:0] sel_o, input logic [31:0] wo);
    int n = $countones(wo);
    return 2 * int'(sel_e) * (32 - n) + (2 * int'(sel_o) + 1) * n;
  endfunction

  // ----------------------------------------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------------------------------------

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = !clk;

  // ----------------------------------------------------------------------------------------------------------
  // Map under test
  // ----------------------------------------------------------------------------------------------------------

  logic [8:0]  map_position;
  logic [2:0]  map_sel_e;
  logic [2:0]  map_sel_o;
  logic [31:0] map_wo;

  position_map map (
    .position (map_position),
    .sel_e    (map_sel_e),
    .sel_o    (map_sel_o),
    .wo       (map_wo)
  );

  task automatic test_map();
    logic [2:0]  last_sel_e;
    logic [2:0]  last_sel_o;
    logic [31:0] last_wo;
    bit          sel_e_moved;
    bit          sel_o_moved;

    for (int p = 0; p < 480; p++) begin
      map_position = 9'(p);
      #1;
      check(map_sel_e == 3'((p / 32 + 1) / 2), $sformatf("map P %0d sel_e %0d", p, map_sel_e));
      check(map_sel_o == 3'(p / 64), $sformatf("map P %0d sel_o %0d", p, map_sel_o));
      check(map_wo == thermometer(units_odd(p)), $sformatf("map P %0d wo %h", p, map_wo));
      check(effective(map_sel_e, map_sel_o, map_wo) == p, $sformatf("map P %0d effective position", p));

      // neighbours: one unit, selects only at a boundary on the side left empty there
      if (p > 0) begin
        sel_e_moved = (map_sel_e != last_sel_e);
        sel_o_moved = (map_sel_o != last_sel_o);
        check($countones(map_wo ^ last_wo) == 1, $sformatf("map P %0d to %0d moves one unit", p - 1, p));
        check(!(sel_e_moved && sel_o_moved), $sformatf("map P %0d moves both selects", p));
        check(!(sel_e_moved || sel_o_moved) || (p % 32 == 0), $sformatf("map P %0d select inside interval", p));
        check(!sel_e_moved || map_wo[31], $sformatf("map P %0d even select on a loaded side", p));
        check(!sel_o_moved || !map_wo[0], $sformatf("map P %0d odd select on a loaded side", p));
      end
      last_sel_e = map_sel_e;
      last_sel_o = map_sel_o;
      last_wo    = map_wo;
    end
  endtask

  // ----------------------------------------------------------------------------------------------------------
  // Tracker under forced steps
  // ----------------------------------------------------------------------------------------------------------

  logic        track_rst_n;
  logic        force_up     = 1'b0;
  logic        force_down   = 1'b0;
  logic [3:0]  force_relock = 4'd2;
  logic [3:0]  force_track  = 4'd4;
  logic [3:0]  force_run    = 4'd8;
  logic [3:0]  track_threshold;
  logic [8:0]  track_position;
  logic        track_lock;
  logic        track_lol;
  logic        track_oor;
  logic [2:0]  track_sel_e;
  logic [2:0]  track_sel_o;
  logic [31:0] track_wo;

  tracker #(
    .PRESET (0)
  ) track (
    .clk              (clk),
    .rst_n            (track_rst_n),
    .step_up          (force_up),
    .step_down        (force_down),
    .threshold_relock (force_relock),
    .threshold_track  (force_track),
    .run_lol          (force_run),
    .threshold        (track_threshold),
    .position         (track_position),
    .lock             (track_lock),
    .lol              (track_lol),
    .oor              (track_oor),
    .sel_e            (track_sel_e),
    .sel_o            (track_sel_o),
    .wo               (track_wo)
  );

  // handover rule, checked on every update
  logic [2:0]  seen_sel_e;
  logic [2:0]  seen_sel_o;
  logic [31:0] seen_wo;
  bit          seen_valid = 0;
  int          select_moves = 0;

  always @(negedge clk) begin
    if (track_rst_n) begin
      check((track_wo & (track_wo + 32'd1)) == 0, $sformatf("tracker wo %h not a thermometer", track_wo));
      if (seen_valid) begin
        if (track_sel_e != seen_sel_e) begin
          select_moves++;
          check(seen_wo[31] && track_wo[31], "even select moved while its side carried weight");
        end
        if (track_sel_o != seen_sel_o) begin
          select_moves++;
          check(!seen_wo[0] && !track_wo[0], "odd select moved while its side carried weight");
        end
        check($countones(track_wo ^ seen_wo) <= 1, "more than one unit moved on one update");
        check((track_sel_e == seen_sel_e && track_sel_o == seen_sel_o) || track_wo == seen_wo,
              "select and weights moved on one update");
        check(effective(track_sel_e, track_sel_o, track_wo) - effective(seen_sel_e, seen_sel_o, seen_wo) <= 1
              && effective(seen_sel_e, seen_sel_o, seen_wo) - effective(track_sel_e, track_sel_o, track_wo) <= 1,
              "effective position jumped");
      end
      seen_sel_e = track_sel_e;
      seen_sel_o = track_sel_o;
      seen_wo    = track_wo;
      seen_valid = 1;
    end else begin
      seen_valid = 0;
    end
  end

  task automatic force_step(input bit up);
    @(negedge clk);
    force_up   = up;
    force_down = !up;
    @(negedge clk);
    force_up   = 1'b0;
    force_down = 1'b0;
  endtask

  task automatic reset_tracker();
    @(negedge clk);
    track_rst_n = 1'b0;
    @(negedge clk);
    track_rst_n = 1'b1;
  endtask

  // one step, then the two output updates that follow it
  task automatic step_and_follow(input bit up);
    int          start;
    int          finish;
    bit          boundary;
    bit          fills;
    logic [2:0]  old_sel_e;
    logic [2:0]  old_sel_o;
    logic [31:0] old_wo;

    start     = track_position;
    old_sel_e = track_sel_e;
    old_sel_o = track_sel_o;
    old_wo    = track_wo;
    force_step(up);
    finish    = track_position;
    check(finish == start + (up ? 1 : -1), $sformatf("forced step from %0d", start));
    map_position = 9'(finish);
    #1;

    // crossing 32k: up empties a side, down fills one
    boundary = up ? (finish % 32 == 0) : (start % 32 == 0);
    fills    = !up;
    check(track_sel_e == old_sel_e && track_sel_o == old_sel_o && track_wo == old_wo,
          $sformatf("outputs moved on the step to %0d", finish));
    @(negedge clk);
    if (!boundary) begin
      check(track_sel_e == map_sel_e && track_sel_o == map_sel_o && track_wo == map_wo,
            $sformatf("outputs for %0d one update late", finish));
    end else if (fills) begin
      check(track_wo == old_wo && (track_sel_e != old_sel_e || track_sel_o != old_sel_o),
            $sformatf("select first on the step down to %0d", finish));
    end else begin
      check(track_wo == map_wo && track_sel_e == old_sel_e && track_sel_o == old_sel_o,
            $sformatf("weights first on the step up to %0d", finish));
    end
    @(negedge clk);
    check(track_sel_e == map_sel_e && track_sel_o == map_sel_o && track_wo == map_wo,
          $sformatf("outputs for %0d two updates late", finish));
  endtask

  task automatic test_tracker_sweep();
    int moves_before;

    // every carry both ways, one step in four updates
    reset_tracker();
    moves_before = select_moves;
    for (int p = 0; p < 479; p++) step_and_follow(1'b1);
    check(track_position == 479 && !track_oor, "sweep up ends at 479");
    for (int p = 479; p > 0; p--) step_and_follow(1'b0);
    check(track_position == 0 && !track_oor, "sweep down ends at 0");
    check(select_moves - moves_before == 28, $sformatf("%0d select moves in the sweep, 28 wanted",
          select_moves - moves_before));

    // fastest steps the filter allows, one in two updates
    reset_tracker();
    for (int p = 0; p < 479; p++) force_step(1'b1);
    repeat (2) @(negedge clk);
    map_position = track_position;
    #1;
    check(track_position == 479 && track_wo == map_wo && track_sel_e == map_sel_e && track_sel_o == map_sel_o,
          "fast sweep up settles at 479");
    for (int p = 479; p > 0; p--) force_step(1'b0);
    repeat (2) @(negedge clk);
    map_position = track_position;
    #1;
    check(track_position == 0 && track_wo == map_wo && track_sel_e == map_sel_e && track_sel_o == map_sel_o,
          "fast sweep down settles at 0");

    // ends saturate and flag
    force_step(1'b0);
    check(track_position == 0 && track_oor, "step below 0 held and flagged");
    repeat (20) force_step(1'b1);
    check(track_position == 20 && track_oor, "out-of-range flag stays set");
    reset_tracker();
    check(!track_oor, "reset clears the out-of-range flag");
    for (int p = 0; p < 480; p++) force_step(1'b1);
    check(track_position == 479 && track_oor, "step above 479 held and flagged");
  endtask

  task automatic test_tracker_lock();
    reset_tracker();
    check(!track_lock && !track_lol && track_threshold == 4'd2, "after reset: no lock, relock threshold");
    repeat (3) force_step(1'b1);
    check(!track_lock, "no lock without a reversal");
    force_step(1'b0);
    check(track_lock && track_threshold == 4'd4, "lock and tracking threshold at the first reversal");

    // reversal starts a run of one, so seven more steps up make eight
    force_step(1'b1);
    repeat (6) force_step(1'b1);
    check(track_lock && !track_lol, "locked after seven steps one way");
    force_step(1'b1);
    check(!track_lock && track_lol && track_threshold == 4'd2, "loss of lock at eight steps one way");
    force_step(1'b0);
    check(track_lock && track_lol, "lock again at the next reversal, loss flag kept");

    // threshold floor
    force_relock = 4'd0;
    force_track  = 4'd1;
    #1;
    check(track_threshold == 4'd2, "tracking threshold held at 2 at least");
    repeat (8) force_step(1'b0);
    #1;
    check(!track_lock && track_threshold == 4'd2, "relock threshold held at 2 at least");
    force_relock = 4'd2;
    force_track  = 4'd4;
  endtask

  // ----------------------------------------------------------------------------------------------------------
  // Vote filter
  // ----------------------------------------------------------------------------------------------------------

  logic       filter_rst_n;
  logic       vote_valid     = 1'b0;
  logic       vote_late      = 1'b0;
  logic [3:0] vote_threshold = 4'd4;
  logic       filter_up;
  logic       filter_down;
  int         ups   = 0;
  int         downs = 0;

  vote_filter filter (
    .clk        (clk),
    .rst_n      (filter_rst_n),
    .vote_valid (vote_valid),
    .late       (vote_late),
    .threshold  (vote_threshold),
    .step_up    (filter_up),
    .step_down  (filter_down)
  );

  always @(posedge clk) begin
    ups   <= ups + int'(filter_up);
    downs <= downs + int'(filter_down);
  end

  // one vote on the next update, called at a falling edge; returns the steps it made
  task automatic vote(input bit late, output int up, output int down);
    int ups_before;
    int downs_before;
    ups_before   = ups;
    downs_before = downs;
    vote_valid   = 1'b1;
    vote_late    = late;
    @(negedge clk);
    vote_valid   = 1'b0;
    up           = ups - ups_before;
    down         = downs - downs_before;
  endtask

  task automatic test_filter();
    int up;
    int down;
    int total;

    @(negedge clk);
    filter_rst_n = 1'b1;
    @(negedge clk);

    // four votes one way make a step
    for (int i = 1; i <= 4; i++) begin
      vote(1'b0, up, down);
      check(up == (i == 4) && down == 0, $sformatf("threshold 4, early vote %0d", i));
    end

    // a late vote takes one back
    total = 0;
    vote(1'b0, up, down); total += up + down;
    vote(1'b0, up, down); total += up + down;
    vote(1'b1, up, down); total += up + down;
    vote(1'b0, up, down); total += up + down;
    vote(1'b0, up, down); total += up + down;
    check(total == 0, "threshold 4, two early, one late, two early: no step");
    vote(1'b0, up, down);
    check(up == 1 && down == 0, "threshold 4, sixth vote of that run steps up");

    // no vote, no count
    repeat (6) @(negedge clk);
    check(ups == 2 && downs == 0, "idle updates leave the count");

    // count made under 4 is dropped when 2 comes into force
    vote(1'b1, up, down);
    vote(1'b1, up, down);
    vote(1'b1, up, down);
    check(downs == 0, "three late votes under threshold 4");
    vote_threshold = 4'd2;
    vote(1'b1, up, down);
    check(up == 0 && down == 0, "no step on the update the threshold changes");
    vote(1'b0, up, down);
    check(up == 0 && down == 0, "one early vote under threshold 2 after the change");
    vote(1'b0, up, down);
    check(up == 1 && down == 0, "second early vote after the change steps up, not down");

    // highest threshold
    vote_threshold = 4'd15;
    vote(1'b1, up, down);
    check(up == 0 && down == 0, "no step on the change to threshold 15");
    total = 0;
    for (int i = 1; i <= 15; i++) begin
      vote(1'b1, up, down);
      if (i < 15) total += down;
      else check(down == 1 && total == 0, "threshold 15 steps on the fifteenth vote");
    end
    check(ups == 3 && downs == 1, $sformatf("filter totals %0d up %0d down", ups, downs));
  endtask

  // ----------------------------------------------------------------------------------------------------------
  // Loop top: reset, latency and a closed loop
  // ----------------------------------------------------------------------------------------------------------

  logic        loop_rst_n;
  logic        near_dec   = 1'b0;
  logic [16:0] near_out;
  logic [31:0] near_wo;
  logic [16:0] far_out;
  logic [31:0] far_wo;
  logic        far_dec    = 1'b0;

  cuydel_loop #(
    .PRESET (62)
  ) near (
    .loop_in  ({clk, loop_rst_n, near_dec}),
    .loop_out (near_out),
    .loop_wo  (near_wo)
  );

  // a preset past the line is clamped to 479
  cuydel_loop #(
    .PRESET (600)
  ) far (
    .loop_in  ({clk, loop_rst_n, far_dec}),
    .loop_out (far_out),
    .loop_wo  (far_wo)
  );

  int unknown_updates = 0;

  // Icarus misreads $isunknown on a concatenation wider than 64 bits, so each vector is tested alone.
  function automatic bit known_loop();
    return !($isunknown(near_out) || $isunknown(near_wo) || $isunknown(far_out) || $isunknown(far_wo));
  endfunction

  function automatic bit known_parts();
    return !($isunknown({track_threshold, track_position, track_lock, track_lol, track_oor})
             || $isunknown({track_sel_e, track_sel_o}) || $isunknown(track_wo)
             || $isunknown({filter_up, filter_down}));
  endfunction

  // no unknown output from the first update on
  always @(negedge clk) begin
    if ($time > PERIOD && !(known_loop() && known_parts()))
      unknown_updates++;
  end

  function automatic int near_position();
    return int'(near_out[8:0]);
  endfunction

  function automatic int near_effective();
    return effective(near_out[14:12], near_out[11:9], near_wo);
  endfunction

  task automatic test_loop();
    int first_change;
    int sample;
    int target;
    int lowest;
    int highest;

    // outputs known while reset is held
    #1;
    check(known_loop(), "outputs known in reset");
    check(near_position() == 62 && near_effective() == 62, "preset 62 loaded");
    check(far_out[8:0] == 9'd479 && effective(far_out[14:12], far_out[11:9], far_wo) == 479,
          "preset 600 held at 479");
    check(near_out[16:15] == 2'b00, "no lock or flag in reset");

    // latency: the second early vote is sampled at update 2; its step reaches the outputs at update 4
    @(negedge clk);
    near_dec   = 1'b0;
    loop_rst_n = 1'b1;
    first_change = -1;
    for (sample = 1; sample <= 6; sample++) begin
      @(negedge clk);
      if (first_change < 0 && near_effective() != 62) first_change = sample;
    end
    check(first_change == 4, $sformatf("first output change after %0d updates, 4 wanted", first_change));

    // closed loop: decisions turn late past position 90
    target  = 90;
    lowest  = 479;
    highest = 0;
    for (sample = 0; sample < 200; sample++) begin
      near_dec = (near_effective() > target);
      @(negedge clk);
      if (sample >= 150) begin
        lowest  = (near_position() < lowest) ? near_position() : lowest;
        highest = (near_position() > highest) ? near_position() : highest;
      end
    end
    check(near_out[16] && !near_out[15], "closed loop locks without a flag");
    check(lowest >= target - 3 && highest <= target + 3,
          $sformatf("closed loop holds %0d..%0d about %0d", lowest, highest, target));

    // the far instance saw early decisions all along
    check(far_out[8:0] == 9'd479 && far_out[15], "early decisions at 479 raise the flag");
    check(!far_out[16], "no lock at the end of the line");
  endtask

  // ----------------------------------------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------------------------------------

  // resets fall from unknown at the start, as an asynchronous reset needs an edge
  initial begin
    track_rst_n  = 1'b0;
    filter_rst_n = 1'b0;
    loop_rst_n   = 1'b0;
    @(negedge clk);
    track_rst_n  = 1'b1;
    fork
      test_loop();
      begin
        test_map();
        test_filter();
        test_tracker_sweep();
        test_tracker_lock();
      end
    join
    check(unknown_updates == 0, $sformatf("%0d updates with an unknown output", unknown_updates));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
