// ------------------------------------------------------------------------------------------------------------
// test_position_map.sv   Self-checking testbench for map, filter and code stage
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
  // Code stage under forced moves
  // ----------------------------------------------------------------------------------------------------------

  logic        stage_rst_n;
  logic [8:0]  stage_position = 9'd0;
  logic        stage_jump     = 1'b0;
  logic [2:0]  stage_sel_e;
  logic [2:0]  stage_sel_o;
  logic [31:0] stage_wo;
  logic        stage_ready;

  code_stage #(
    .RESET_POSITION (0)
  ) stage (
    .clk      (clk),
    .rst_n    (stage_rst_n),
    .position (stage_position),
    .jump     (stage_jump),
    .sel_e    (stage_sel_e),
    .sel_o    (stage_sel_o),
    .wo       (stage_wo),
    .ready    (stage_ready)
  );

  // handover rule, checked on every update
  logic [2:0]  seen_sel_e;
  logic [2:0]  seen_sel_o;
  logic [31:0] seen_wo;
  bit          seen_valid = 0;
  int          select_moves = 0;
  int          most_units = 0;

  always @(negedge clk) begin
    if (stage_rst_n && !stage_jump) begin
      check((stage_wo & (stage_wo + 32'd1)) == 0, $sformatf("stage wo %h not a thermometer", stage_wo));
      if (seen_valid) begin
        if (stage_sel_e != seen_sel_e) begin
          select_moves++;
          check(seen_wo[31] && stage_wo[31], "even select moved while its side carried weight");
        end
        if (stage_sel_o != seen_sel_o) begin
          select_moves++;
          check(!seen_wo[0] && !stage_wo[0], "odd select moved while its side carried weight");
        end
        if ($countones(stage_wo ^ seen_wo) > most_units) most_units = $countones(stage_wo ^ seen_wo);
        check((stage_sel_e == seen_sel_e && stage_sel_o == seen_sel_o) || stage_wo == seen_wo,
              "select and weights moved on one update");
      end
      seen_sel_e = stage_sel_e;
      seen_sel_o = stage_sel_o;
      seen_wo    = stage_wo;
      seen_valid = 1;
    end else begin
      seen_valid = 0;
    end
  end

  task automatic reset_stage();
    @(negedge clk);
    stage_rst_n    = 1'b0;
    stage_position = 9'd0;
    @(negedge clk);
    stage_rst_n = 1'b1;
  endtask

  // a move taken only when the stage is ready, as the sequencer takes it
  task automatic move(input int units);
    while (!stage_ready) @(negedge clk);
    @(posedge clk);
    #1 stage_position = 9'(int'(stage_position) + units);
    @(negedge clk);
  endtask

  task automatic settle_and_compare(input string what);
    repeat (3) @(negedge clk);
    map_position = stage_position;
    #1;
    check(stage_sel_e == map_sel_e && stage_sel_o == map_sel_o && stage_wo == map_wo,
          $sformatf("%s: codes for %0d", what, stage_position));
    check(effective(stage_sel_e, stage_sel_o, stage_wo) == int'(stage_position),
          $sformatf("%s: effective position %0d", what, stage_position));
  endtask

  // one step, then the two output updates that follow it
  task automatic step_and_follow(input bit up);
    int          start;
    int          finish;
    bit          boundary;
    logic [2:0]  old_sel_e;
    logic [2:0]  old_sel_o;
    logic [31:0] old_wo;

    start     = stage_position;
    old_sel_e = stage_sel_e;
    old_sel_o = stage_sel_o;
    old_wo    = stage_wo;
    finish    = start + (up ? 1 : -1);
    stage_position = 9'(finish);
    map_position   = 9'(finish);
    #1;

    // crossing 32k: up empties a side, down fills one
    boundary = up ? (finish % 32 == 0) : (start % 32 == 0);
    @(negedge clk);
    if (!boundary || up) begin
      check(stage_wo == map_wo && stage_sel_e == old_sel_e && stage_sel_o == old_sel_o,
            $sformatf("weights first on the step to %0d", finish));
    end else begin
      check(stage_wo == old_wo && (stage_sel_e != old_sel_e || stage_sel_o != old_sel_o),
            $sformatf("select first on the step down to %0d", finish));
    end
    @(negedge clk);
    check(stage_sel_e == map_sel_e && stage_sel_o == map_sel_o && stage_wo == map_wo,
          $sformatf("outputs for %0d two updates late", finish));
  endtask

  task automatic test_stage();
    int moves_before;

    // every carry both ways, one step in two updates
    reset_stage();
    moves_before = select_moves;
    for (int p = 0; p < 479; p++) step_and_follow(1'b1);
    for (int p = 479; p > 0; p--) step_and_follow(1'b0);
    check(select_moves - moves_before == 28, $sformatf("%0d select moves in the sweep, 28 wanted",
          select_moves - moves_before));
    check(most_units == 1, $sformatf("%0d units moved on one update in the sweep", most_units));

    // search steps up and down: 15, 2 and 15 units
    most_units = 0;
    for (int k = 0; k < 14; k++) begin
      move(15);
      move(2);
      move(15);
      settle_and_compare("search step up");
    end
    for (int k = 14; k > 0; k--) begin
      move(-15);
      move(-2);
      move(-15);
      settle_and_compare("search step down");
    end
    check(most_units == 15, $sformatf("%0d units at most on one search update, 15 wanted", most_units));

    // back-off one unit an update from a boundary
    most_units = 0;
    for (int k = 1; k < 15; k++) begin
      @(negedge clk);
      stage_jump     = 1'b1;
      stage_position = 9'(32 * k);
      @(negedge clk);
      stage_jump     = 1'b0;
      @(negedge clk);
      for (int u = 0; u < 16; u++) move(-1);
      settle_and_compare("back-off");
    end
    check(most_units <= 2, $sformatf("%0d units at most on one back-off update", most_units));

    // a jump takes every code at once
    @(negedge clk);
    stage_jump     = 1'b1;
    stage_position = 9'd300;
    @(negedge clk);
    stage_jump     = 1'b0;
    settle_and_compare("jump");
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
    .enable     (vote_valid),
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

    // disabled filter
    repeat (6) @(negedge clk);
    check(ups == 2 && downs == 0, "disabled updates make no step");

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
  // Run
  // ----------------------------------------------------------------------------------------------------------

  // resets fall from unknown at the start, as an asynchronous reset needs an edge
  initial begin
    stage_rst_n  = 1'b0;
    filter_rst_n = 1'b0;
    @(negedge clk);
    stage_rst_n  = 1'b1;
    test_map();
    test_filter();
    test_stage();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
