`timescale 1ns/1ps

module range_ctrl_tb;

  localparam real PERIOD = 10_000.0;     // 100 kHz
  localparam real STEP = 2_000.0;        // comparator evaluation
  localparam real RESPONSE = 40_000.0;   // ABOVE's delay behind the light
  localparam real HYSTERESIS = 0.02;     // ABOVE falls this far below the threshold it rose at
  localparam real THRESHOLD_L = 50.0;    // nA
  localparam real THRESHOLD_H = 18.0;
  localparam real PI = 3.141592653589793;
  localparam int  SHOWN = 12;            // failure messages printed
  localparam int  RANDOM_RUNS = 160;
  localparam int  BLANK_AUTO = 4;        // clocks of valid low after the change up
  localparam int  BLANK_LONG = 20;       // after reset, the change down and manual changes

  logic clk = 1'b0, rst_n = 1'b1, auto_en = 1'b0, range_in = 1'b0, sink_on = 1'b0;
  logic model_above = 1'b0, forced_above = 1'b0, use_model = 1'b1;
  logic range, valid;
  wire  above = use_model ? model_above : forced_above;

  range_ctrl dut (
    .clk(clk), .rst_n(rst_n), .auto_en(auto_en), .range_in(range_in),
    .above(above), .sink_on(sink_on), .range(range), .valid(valid)
  );

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL at %0.3f ms: %s", $realtime / 1e6, message);
  endtask

  // LIGHT
  typedef enum {STEADY, RAMP, FLICKER} shape_t;
  shape_t shape = STEADY;
  real shape_start = 0.0, ramp_time = 1.0;
  real light_from = 5.0, light_to = 5.0;   // nA
  real centre = 0.0, depth = 0.0, frequency = 0.0;
  event light_changed;

  function automatic real light_na(real now);
    real t;
    t = now - shape_start;
    case (shape)
      RAMP:    return (t >= ramp_time) ? light_to
                                       : light_from + (light_to - light_from) * t / ramp_time;
      FLICKER: return centre * (1.0 + depth * $sin(2.0 * PI * frequency * t * 1e-9));
      default: return light_to;
    endcase
  endfunction

  task automatic set_light(real level);
    shape = STEADY;
    light_to = level;
    -> light_changed;
  endtask

  // COMPARATOR
  // Its reference switches with RANGE, so it reads the controller's own output.
  // It is evaluated on even microseconds, clear of the clock edges, and sleeps
  // for as long as the light cannot reach the level it waits for. A range or
  // light change wakes it.
  real  light, level, slope, sleep;
  bit   decision = 1'b0;

  always begin
    light = light_na($realtime);
    level = (range === 1'b1) ? THRESHOLD_H : THRESHOLD_L;
    if (decision)
      level = level * (1.0 - HYSTERESIS);
    if (!decision && light > level) begin
      decision = 1'b1;
      model_above <= #(RESPONSE) 1'b1;
    end else if (decision && light < level) begin
      decision = 1'b0;
      model_above <= #(RESPONSE) 1'b0;
    end

    case (shape)
      RAMP:    slope = (light_to - light_from) / ramp_time;
      FLICKER: slope = 2.0 * PI * frequency * 1e-9 * centre * depth;
      default: slope = 0.0;
    endcase
    if (slope < 0.0)
      slope = -slope;
    sleep = (light > level) ? light - level : level - light;
    sleep = (slope == 0.0 || sleep / slope > 1e6) ? 1e6 : STEP * ($floor(sleep / slope / STEP) + 1);

    fork
      #(sleep);
      @(range or light_changed) #(STEP * ($floor($realtime / STEP) + 1) - $realtime);
    join_any
    disable fork;
  end

  // Inputs change 2 us after a falling clock edge, away from the sampling edge.
  task automatic cycles(int count);
    repeat (count) @(negedge clk);
    #2000;
  endtask

  // REFERENCE MODEL
  // Kept as edge numbers rather than counts. An input acts two edges after it
  // is sampled, the internal reset releases on the second edge that sees rst_n
  // high, a range is left when every sample since the last restart asks for it,
  // and valid may rise from a given edge on. Each edge first compares the
  // outputs that the previous edge made, which also fails any X or Z.
  int         edge_number = 0, first_checked = 0;
  int         alive = 0;                      // edges seen with rst_n high, up to 5
  int         restart_at = 0, valid_from = 0;
  logic [3:0] seen, stage1, stage2;           // auto_en, range_in, sink_on, above
  bit         expect_range = 1'b0, expect_valid = 1'b0;
  bit         checking = 1'b0;

  always @(negedge rst_n) begin
    alive = 0;
    expect_range = 1'b0;
    expect_valid = 1'b0;
  end

  always @(posedge clk) begin
    if (checking && {range, valid} !== {expect_range, expect_valid})
      fail($sformatf("range %b valid %b, reference %b %b", range, valid, expect_range, expect_valid));

    edge_number++;
    {seen, stage2, stage1} = {stage2, stage1, auto_en, range_in, sink_on, above};

    if (alive < 5) begin
      alive = rst_n ? alive + 1 : 0;
      if (alive < 5)
        seen = 4'b0000;
      if (alive == 2) begin
        restart_at = edge_number;
        valid_from = edge_number + BLANK_LONG;
      end
    end

    if (alive >= 3) begin
      if (!seen[3]) begin
        restart_at = edge_number;
        if (seen[2] != expect_range) begin
          expect_range = seen[2];
          valid_from = edge_number + BLANK_LONG;
        end
      end else if (seen[0] == expect_range)
        restart_at = edge_number;
      else if (edge_number - restart_at == (expect_range ? 1024 : 8)) begin
        expect_range = !expect_range;
        restart_at = edge_number;
        if (valid_from < edge_number + (expect_range ? BLANK_AUTO : BLANK_LONG))
          valid_from = edge_number + (expect_range ? BLANK_AUTO : BLANK_LONG);
      end
      expect_valid = edge_number >= valid_from && !seen[1];
    end
  end

  // EVENTS
  int  changes = 0;
  real changed_at = 0.0, valid_rose_at = 0.0, valid_fell_at = 0.0;

  always @(range) if (checking && (range === 1'b0 || range === 1'b1)) begin
    changes++;
    changed_at = $realtime;
  end

  always @(posedge valid) valid_rose_at = $realtime;
  always @(negedge valid) valid_fell_at = $realtime;

  function automatic bit between(real value, real low, real high);
    return value >= low && value <= high;
  endfunction

  // Asserts rst_n for three clocks and checks that the outputs clear at once.
  task automatic restart(bit automatic_mode, real level);
    set_light(level);
    use_model = 1'b1;
    auto_en = automatic_mode;
    range_in = 1'b0;
    rst_n = 1'b0;
    if (!checking)
      first_checked = edge_number;
    checking = 1'b1;
    #1000;
    if (range !== 1'b0 || valid !== 1'b0)
      fail($sformatf("rst_n low but range %b valid %b", range, valid));
    cycles(3);
    rst_n = 1'b1;
  endtask

  // STIMULUS
  real start, crossed;
  int  pick_seed = 24;

  function automatic int pick(int low, int high);
    return low + ($unsigned($random(pick_seed)) % (high - low + 1));
  endfunction

  task automatic manual_change(bit level);
    range_in = level;
    start = $realtime;
    cycles(40);
    if (range !== level)
      fail("range does not follow range_in");
    else if (!between(changed_at - start, 1 * PERIOD, 3 * PERIOD))
      fail($sformatf("manual change after %0.1f us", (changed_at - start) / 1e3));
    if (valid !== 1'b1 || valid_rose_at - changed_at != BLANK_LONG * PERIOD)
      fail($sformatf("valid low for %0.1f us after a manual change",
                     (valid_rose_at - changed_at) / 1e3));
  endtask

  // Holds a light for 200 ms after the controller has settled on range start_h.
  task automatic flicker(real about, real share, real hertz, bit start_h);
    bit ends_h;
    restart(1'b1, start_h ? 200.0 : 5.0);
    cycles(100);
    if (range !== start_h)
      fail("flicker case did not reach its starting range");

    changes = 0;
    centre = about;
    depth = share;
    frequency = hertz;
    shape_start = $realtime;
    shape = FLICKER;
    -> light_changed;
    cycles(20_000);

    // Peaks above the L threshold hold range H. Only light that never
    // reaches it leaves range L alone.
    ends_h = start_h || about * (1.0 + share) > THRESHOLD_L;
    $display("flicker %0.0f nA %0.0f%% %0.0f Hz from range %s: ends on %s after %0d change%s",
             about, share * 100, hertz, start_h ? "H" : "L", range ? "H" : "L",
             changes, changes == 1 ? "" : "s");
    if (changes > 1)
      fail($sformatf("%0d range changes under flicker", changes));
    if (range !== ends_h)
      fail("flicker case ends on the wrong range");
  endtask

  initial begin
    #2000;

    // SINK_ON AFTER RESET
    sink_on = 1'b1;
    restart(1'b1, 5.0);
    start = $realtime;
    valid_rose_at = 0.0;
    cycles(100);
    if (valid_rose_at > start)
      fail("valid rose while SINK_ON was high");
    sink_on = 1'b0;
    start = $realtime;
    cycles(10);
    if (valid !== 1'b1 || !between(valid_rose_at - start, 1 * PERIOD, 4 * PERIOD))
      fail("valid did not rise after SINK_ON fell");

    // MANUAL CHANGES
    restart(1'b0, 5.0);
    cycles(30);
    if (valid !== 1'b1)
      fail("valid low 300 us after reset");
    manual_change(1'b1);
    manual_change(1'b0);
    manual_change(1'b1);

    // AUTOMATIC MODE FROM RANGE H
    // At 5 nA ABOVE stays low, so range H lasts exactly one release count.
    auto_en = 1'b1;
    start = $realtime;
    cycles(1100);
    if (range !== 1'b0 || !between(changed_at - start, 1025 * PERIOD, 1026 * PERIOD))
      fail($sformatf("release after auto_en rose took %0.2f ms", (changed_at - start) / 1e6));

    // BACK TO MANUAL MODE FROM RANGE H
    set_light(200.0);
    cycles(30);
    if (range !== 1'b1)
      fail("no change to range H at 200 nA");
    auto_en = 1'b0;
    manual_change(1'b0);

    // SLOW RAMP
    // 20 to 80 nA in 30 ms, and down to 8 nA in 36 ms, 2 nA per ms each way.
    restart(1'b1, 20.0);
    cycles(100);
    changes = 0;
    light_from = 20.0;
    light_to = 80.0;
    ramp_time = 30e6;
    shape_start = $realtime;
    shape = RAMP;
    -> light_changed;
    crossed = shape_start + ramp_time * (THRESHOLD_L - 20.0) / 60.0;
    cycles(3200);
    if (changes != 1 || range !== 1'b1)
      fail("no single change to range H on the way up");
    else if (!between(changed_at - crossed, RESPONSE + 9 * PERIOD, RESPONSE + 10 * PERIOD + STEP))
      fail($sformatf("attack %0.1f us after the light crossed 50 nA", (changed_at - crossed) / 1e3));
    if (valid_rose_at - valid_fell_at != BLANK_AUTO * PERIOD || valid_fell_at != changed_at)
      fail("valid not low for 4 clocks after the change to range H");

    light_from = 80.0;
    light_to = 8.0;
    ramp_time = 36e6;
    shape_start = $realtime;
    -> light_changed;
    crossed = shape_start + ramp_time * (80.0 - THRESHOLD_H * (1.0 - HYSTERESIS)) / 72.0;
    cycles(5000);
    if (changes != 2 || range !== 1'b0)
      fail("no single change back to range L on the way down");
    else if (!between(changed_at - crossed, RESPONSE + 1025 * PERIOD,
                     RESPONSE + 1026 * PERIOD + STEP))
      fail($sformatf("release %0.3f ms after the light crossed 17.64 nA",
                     (changed_at - crossed) / 1e6));
    if (valid_rose_at - valid_fell_at != BLANK_LONG * PERIOD || valid_fell_at != changed_at)
      fail("valid not low for the long blank after the change to range L");

    // RANDOM SEQUENCES
    // ABOVE driven directly, in runs that straddle both counts, with mode,
    // range_in, sink_on and reset changes between them.
    restart(1'b1, 5.0);
    use_model = 1'b0;
    cycles(20);
    for (int run = 0; run < RANDOM_RUNS; run++) begin
      int length;
      case (pick(0, 9))
        0, 1, 2, 3, 4: length = pick(1, 12);
        5, 6, 7:       length = pick(1015, 1030);
        default:       length = pick(13, 1014);
      endcase
      forced_above = !forced_above;
      if (pick(0, 29) == 0) auto_en = !auto_en;
      if (pick(0, 9) == 0)  range_in = !range_in;
      if (pick(0, 14) == 0) sink_on = !sink_on;
      if (pick(0, 59) == 0) begin
        rst_n = 1'b0;
        cycles(pick(1, 3));
        rst_n = 1'b1;
      end
      cycles(length);
    end
    sink_on = 1'b0;

    // FLICKER
    // 100 and 120 Hz about both thresholds, and 50% about 35 nA, from either range.
    for (int start_h = 0; start_h < 2; start_h++)
      for (int hertz = 100; hertz <= 120; hertz += 20) begin
        flicker(50.0, 0.3, hertz, start_h);
        flicker(50.0, 0.5, hertz, start_h);
        flicker(18.0, 0.3, hertz, start_h);
        flicker(18.0, 0.5, hertz, start_h);
        flicker(35.0, 0.5, hertz, start_h);
      end

    $display("range_ctrl_tb: %0d cycles compared with the reference", edge_number - first_checked);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
