// Runs the calibration logic inside the macro's model and counts the failures of each case.
`timescale 1ns / 1ps

module calibration_bench;

  localparam real PERIOD = 20.0;
  localparam int  WAKE = 4;             // falling edges from release or wake-up to READY, no search
  localparam int  MIN_WINDOW = 10;

  // Falling edges to READY: the wake-up count, two writes, two searches of five reads at three
  // cycles each, the judgement and the wake-up count again. A refusal ends with the judgement
  // after the writes and searches are repeated.
  localparam int  SEARCH = WAKE + 2 + 30 + 2 + WAKE;
  localparam int  REFUSAL = WAKE + 2 * (2 + 30 + 2);

  localparam logic [15:0] KEPT = 16'h3C3C;      // held in words 5 and 6 while READY is low
  localparam logic [15:0] INTRUDER = 16'hC3A5;  // written by the pins while READY is low

  // PINS
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        SLEEP = 1'b0;
  logic        WE = 1'b0;
  logic        RE = 1'b0;
  logic        CAL_BYPASS = 1'b0;
  logic [3:0]  ADDR = 4'd0;
  logic [15:0] DIN = 16'h0;
  logic [4:0]  REF = 5'd19;
  logic [15:0] DOUT;
  logic        READY;

  arbor_hold dut (.*);

  // CLOCK
  // The generator keeps its phase while stopped, and only ever stops low.
  logic clock_on = 1'b1;

  always #(PERIOD / 2) begin
    if (clock_on || CLK) CLK = ~CLK;
  end

  // MONITORS
  int edges = 0;
  int writes = 0;        // calibration writes taken at a rising edge
  int reads = 0;
  int code_moves = 0;
  int stray_dout = 0;    // DOUT changes with READY low and no read of the logic's
  int ready_falls = 0;
  logic logic_read = 1'b0;

  always @(posedge CLK) begin
    edges++;
    if (dut.u_calibration.cal_we === 1'b1) writes++;
    if (dut.u_calibration.cal_re === 1'b1) reads++;
    logic_read = dut.u_calibration.cal_re === 1'b1;
  end

  always @(negedge CLK) edges++;

  always @(dut.code) code_moves++;
  // The logic's own reads may reach DOUT, so only a change after an edge without one counts.
  always @(DOUT) begin
    if (READY !== 1'b1 && !logic_read) stray_dout++;
  end
  always @(negedge READY) ready_falls++;

  // CASES
  string case_name;
  int    case_failures;
  int    bench_failures = 0;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic fail(input string what);
    case_failures++;
    $display("  %s: %s at %0d ns", case_name, what, $time);
  endtask

  task automatic end_case;
    $display("%s: %0d failures", case_name, case_failures);
    bench_failures += case_failures;
  endtask

  task automatic expect_count(input string what, input int seen, input int wanted);
    if (seen != wanted) fail($sformatf("%s %0d, expected %0d", what, seen, wanted));
  endtask

  task automatic expect_code(input int wanted);
    if ($isunknown(dut.code) || dut.code != wanted) fail($sformatf("code %0d, expected %0d", dut.code, wanted));
  endtask

  // TRIPS
  // The model's trips with the present offsets and read current, and the logic's midpoint
  int trip_one;
  int trip_zero;

  task automatic take_trips;
    trip_one = dut.trip_code(1'b1);
    trip_zero = dut.trip_code(1'b0);
    $display("  %s: trips %0d and %0d", case_name, trip_one, trip_zero);
  endtask

  function automatic int midpoint;
    return (trip_one + trip_zero + 1) / 2;
  endfunction

  // A trip counts as steady when 3 mV more or less of the replica's offset leaves it where it
  // is. Conditions that a case sets are chosen steady, because a bitline within a settling error
  // of a tap may read either way in a search.
  task automatic steady(input logic stored, output logic yes);
    real offset;
    int trip;
    offset = dut.offset_v[16];
    trip = dut.trip_code(stored);
    yes = 1'b1;
    for (int sign = -1; sign <= 1; sign += 2) begin
      dut.offset_v[16] = offset + sign * 3e-3;
      if (dut.trip_code(stored) != trip) yes = 1'b0;
    end
    dut.offset_v[16] = offset;
  endtask

  // Read current of the replica's cells that gives a steady window of the given codes
  task automatic current_for_window(input int window);
    logic found;
    found = 1'b0;
    for (int step = 0; step < 1000 && !found; step++) begin
      dut.replica_current_scale = step < 500 ? 1.0 - 0.002 * step : 1.0 + 0.01 * (step - 499);
      if (dut.trip_code(1'b0) - dut.trip_code(1'b1) == window) steady(1'b1, found);
    end
    if (!found) fail($sformatf("the model gives no steady window of %0d codes at any read current", window));
  endtask

  // PIN ACCESSES
  // Pins change 1 ns after a falling edge, clear of the logic's own edge, and DOUT is taken a
  // half cycle after the rising edge that starts the read.
  task automatic after_fall(input int cycles);
    repeat (cycles) @(negedge CLK);
    #1;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    ADDR = address;
    DIN = data;
    WE = 1'b1;
    after_fall(1);
    WE = 1'b0;
  endtask

  task automatic read_word(input logic [3:0] address, output logic [15:0] data);
    ADDR = address;
    RE = 1'b1;
    after_fall(1);
    RE = 1'b0;
    data = DOUT;
  endtask

  function automatic logic [15:0] pattern(input int address, input int pass);
    return (address + pass) % 2 ? 16'hAAAA : 16'h5555;
  endfunction

  task automatic read_pattern(input int pass);
    logic [15:0] word;
    for (int address = 0; address < 16; address++) begin
      read_word(address, word);
      if (word !== pattern(address, pass)) begin
        fail($sformatf("word %0d read %h, written %h", address, word, pattern(address, pass)));
      end
    end
  endtask

  task automatic checkerboard;
    for (int pass = 0; pass < 2; pass++) begin
      for (int address = 0; address < 16; address++) write_word(address, pattern(address, pass));
      read_pattern(pass);
    end
  endtask

  // Words 5 and 6 hold the same word before READY falls, and only 5 is written while it is low.
  task automatic expect_words_kept;
    logic [15:0] fifth;
    logic [15:0] sixth;
    read_word(4'd5, fifth);
    read_word(4'd6, sixth);
    if (fifth !== sixth || fifth === INTRUDER) begin
      fail($sformatf("words 5 and 6 read %h and %h after a write of %h to word 5 while READY was low",
                     fifth, sixth, INTRUDER));
    end
  endtask

  // ACCESSES WHILE READY IS LOW
  // Writes the intruder's word to word 5 and reads word 7 on alternate edges.
  logic intrude = 1'b0;

  always @(negedge CLK) begin
    #1;
    if (intrude && READY !== 1'b1) begin
      ADDR = WE ? 4'd7 : 4'd5;
      DIN = INTRUDER;
      RE = WE;
      WE = ~WE;
    end else if (intrude) begin
      WE = 1'b0;
      RE = 1'b0;
    end
  end

  task automatic stop_intruder;
    intrude = 1'b0;
    WE = 1'b0;
    RE = 1'b0;
  endtask

  // RESET AND READY
  task automatic release_reset(input logic bypass, input logic [4:0] ref_code, input logic sleep);
    after_fall(1);
    RST_N = 1'b0;
    CAL_BYPASS = bypass;
    REF = ref_code;
    SLEEP = sleep;
    after_fall(4);
    if (READY !== 1'b0) fail("READY not low in reset");
    RST_N = 1'b1;
    writes = 0;
    reads = 0;
  endtask

  // Falling edges from now until READY is high, or -1 after the limit
  task automatic wait_ready(input int limit, output int cycles);
    cycles = -1;
    for (int count = 1; count <= limit && cycles < 0; count++) begin
      after_fall(1);
      if (READY === 1'b1) cycles = count;
    end
  endtask

  task automatic expect_search;
    int cycles;
    wait_ready(SEARCH + 40, cycles);
    expect_count("falling edges to READY", cycles, SEARCH);
    expect_code(midpoint());
    expect_count("calibration writes", writes, 2);
    expect_count("calibration reads", reads, 10);
  endtask

  // READY stays low through the retry and after it, and the pins are ignored throughout.
  task automatic expect_refusal;
    int ready_edges = 0;
    int stray_before = stray_dout;
    intrude = 1'b1;
    for (int count = 0; count < REFUSAL + 40; count++) begin
      after_fall(1);
      if (READY !== 1'b0) ready_edges++;
      if (count == REFUSAL - 1) begin
        expect_count("calibration writes up to the refusal", writes, 4);
        expect_count("calibration reads up to the refusal", reads, 20);
      end
    end
    stop_intruder();
    $display("  %s: code %0d after the refusal", case_name, dut.code);
    expect_count("falling edges with READY not low", ready_edges, 0);
    expect_count("calibration writes", writes, 4);
    expect_count("calibration reads", reads, 20);
    expect_count("DOUT changes from the pins", stray_dout - stray_before, 0);
  endtask

  // Icarus evaluates the right side of a force once, so the inverted bit is forced again at
  // every decision of the replica's amplifier.
  logic invert = 1'b0;

  always @(dut.replica_sense or invert) begin
    if (invert && dut.replica_sense) force dut.replica_q = 1'b0;
    if (invert && !dut.replica_sense) force dut.replica_q = 1'b1;
  end

  task automatic bypass_ready(input logic [4:0] ref_code);
    int cycles;
    release_reset(1'b1, ref_code, 1'b0);
    wait_ready(WAKE + 40, cycles);
    expect_count("falling edges to READY in bypass", cycles, WAKE);
  endtask

  // SLEEP rises while CLK is low and the clock stops with it.
  task automatic sleep_stopped(input real duration);
    int edges_before;
    SLEEP = 1'b1;
    clock_on = 1'b0;
    edges_before = edges;
    #0.5;
    if (READY !== 1'b0) fail("READY not low with SLEEP high and no clock edge");
    if (dut.u_calibration.cal_we !== 1'b0 || dut.u_calibration.cal_re !== 1'b0) begin
      fail("calibration access not cleared by SLEEP");
    end
    #(duration);
    expect_count("clock edges while stopped", edges - edges_before, 0);
    if (READY !== 1'b0) fail("READY not low through the sleep");
    SLEEP = 1'b0;
    clock_on = 1'b1;
    writes = 0;
    reads = 0;
  endtask

  // SEQUENCE
  // RST_N is low from time zero, as at power-up.
  int default_code;

  initial begin
    int cycles;
    int moves;
    int falls_before;
    logic found;
    logic settled;
    logic [4:0] held;
    logic [4:0] other;
    logic [15:0] word;
    real level;

    trip_one = dut.trip_code(1'b1);
    trip_zero = dut.trip_code(1'b0);
    default_code = midpoint();

    // Normal search at this corner's trips, then a checkerboard and its inverse
    begin_case("search");
    take_trips();
    release_reset(1'b0, 5'd19, 1'b0);
    expect_search();
    checkerboard();
    end_case();

    // CAL_BYPASS and REF moved while READY is high
    begin_case("bypass_held");
    held = dut.code;
    moves = code_moves;
    level = dut.vref;
    falls_before = ready_falls;
    CAL_BYPASS = 1'b1;
    REF = ~held;
    after_fall(8);
    REF = held ^ 5'd1;
    after_fall(8);
    CAL_BYPASS = 1'b0;
    REF = ~held;
    after_fall(8);
    expect_count("code changes", code_moves - moves, 0);
    expect_code(held);
    if (dut.vref - level > 1e-3 || level - dut.vref > 1e-3) begin
      fail($sformatf("VREF moved from %.4f to %.4f V", level, dut.vref));
    end
    expect_count("READY falls", ready_falls - falls_before, 0);
    read_pattern(1);
    end_case();

    // SLEEP with READY high and the clock stopped
    begin_case("sleep_when_ready");
    held = dut.code;
    moves = code_moves;
    sleep_stopped(2000.0);
    wait_ready(WAKE + 40, cycles);
    expect_count("falling edges to READY after SLEEP", cycles, WAKE);
    expect_count("code changes", code_moves - moves, 0);
    expect_code(held);
    expect_count("calibration reads", reads, 0);
    read_pattern(1);
    end_case();

    // SLEEP in each search with the clock stopped, then the search again from the writes. The
    // first search runs from the 7th falling edge after release to the 21st.
    begin_case("sleep_in_search");
    take_trips();
    for (int point = 12; point <= 30; point += 18) begin
      release_reset(1'b0, 5'd19, 1'b0);
      after_fall(point);
      sleep_stopped(2000.0);
      expect_search();
    end
    checkerboard();
    end_case();

    // SLEEP high at reset release with the clock running
    begin_case("sleep_at_release");
    take_trips();
    release_reset(1'b0, 5'd19, 1'b1);
    cycles = 0;
    for (int count = 0; count < 30; count++) begin
      after_fall(1);
      if (READY !== 1'b0) cycles++;
    end
    expect_count("falling edges with READY not low and SLEEP high", cycles, 0);
    expect_count("calibration writes with SLEEP high", writes, 0);
    expect_count("calibration reads with SLEEP high", reads, 0);
    SLEEP = 1'b0;
    writes = 0;
    reads = 0;
    expect_search();
    checkerboard();
    end_case();

    // CAL_BYPASS high at reset: the code from REF with no search, then held
    begin_case("bypass_reset");
    other = 5'(default_code + 7);
    bypass_ready(other);
    expect_code(other);
    moves = code_moves;
    REF = ~other;
    after_fall(10);
    level = dut.vref;
    CAL_BYPASS = 1'b0;
    REF = 5'd0;
    after_fall(40);
    expect_count("code changes", code_moves - moves, 0);
    expect_code(other);
    if (dut.vref - level > 1e-3 || level - dut.vref > 1e-3) begin
      fail($sformatf("VREF moved from %.4f to %.4f V", level, dut.vref));
    end
    expect_count("calibration writes", writes, 0);
    expect_count("calibration reads", reads, 0);
    end_case();

    // Accesses on the pins during a search and during a wake-up count
    begin_case("pins_while_not_ready");
    take_trips();
    bypass_ready(5'(default_code));
    write_word(4'd5, KEPT);
    write_word(4'd6, KEPT);
    read_word(4'd5, word);
    moves = stray_dout;
    release_reset(1'b0, 5'd19, 1'b0);
    intrude = 1'b1;
    expect_search();
    stop_intruder();
    expect_count("DOUT changes from the pins in the search", stray_dout - moves, 0);
    expect_words_kept();
    write_word(4'd5, KEPT);
    write_word(4'd6, KEPT);
    write_word(4'd7, ~KEPT);
    read_word(4'd5, word);
    moves = stray_dout;
    SLEEP = 1'b1;
    after_fall(3);
    SLEEP = 1'b0;
    intrude = 1'b1;
    wait_ready(WAKE + 40, cycles);
    stop_intruder();
    expect_count("falling edges to READY after SLEEP", cycles, WAKE);
    expect_count("DOUT changes from the pins in the wake-up count", stray_dout - moves, 0);
    if (DOUT !== KEPT) fail($sformatf("DOUT %h after the wake-up count, %h before it", DOUT, KEPT));
    expect_words_kept();
    end_case();

    // Trip of the 1 at code 0, with the 0's inside the range where the model allows. The offset
    // of the replica's amplifier places the 0, and a strong read current then sends the 1 below
    // the bottom tap. Where the amplifier's sampling floor keeps the 1 above that tap at every
    // read current, a negative offset alone takes the 1 to code 0.
    begin_case("trip_at_code_0");
    found = 1'b0;
    for (int step = 0; step <= 400 && !found; step++) begin
      for (int sign = -1; sign <= 1 && !found; sign += 2) begin
        dut.offset_v[16] = sign * 1e-3 * step;
        if (dut.trip_code(1'b0) >= MIN_WINDOW && dut.trip_code(1'b0) < 31) steady(1'b0, found);
      end
    end
    settled = 1'b0;
    for (int step = 0; step < 400 && found && !settled; step++) begin
      dut.replica_current_scale = 1.0 + 0.05 * step;
      if (dut.trip_code(1'b1) == 0) steady(1'b1, settled);
    end
    if (!settled) begin
      dut.replica_current_scale = 1.0;
      for (int step = 0; step <= 400 && !settled; step++) begin
        dut.offset_v[16] = -1e-3 * step;
        if (dut.trip_code(1'b1) == 0 && dut.trip_code(1'b0) >= MIN_WINDOW) steady(1'b1, settled);
      end
    end
    take_trips();
    if (!settled) fail("the model gives no steady trip of the 1 at code 0");
    release_reset(1'b0, 5'd19, 1'b0);
    expect_search();
    dut.offset_v[16] = 0.0;
    dut.replica_current_scale = 1.0;
    end_case();

    // Trip of the 0 at code 31 with the 1's inside the range, from the offset and the read current
    begin_case("trip_at_code_31");
    found = 1'b0;
    for (int step = 0; step <= 400 && !found; step++) begin
      for (int sign = -1; sign <= 1 && !found; sign += 2) begin
        dut.offset_v[16] = sign * 1e-3 * step;
        if (dut.trip_code(1'b0) == 31) steady(1'b0, found);
      end
    end
    settled = 1'b0;
    for (int step = 0; step < 1000 && found && !settled; step++) begin
      dut.replica_current_scale = step < 500 ? 1.0 - 0.002 * step : 1.0 + 0.01 * (step - 499);
      if (dut.trip_code(1'b1) > 0 && dut.trip_code(1'b1) <= 31 - MIN_WINDOW) steady(1'b1, settled);
    end
    take_trips();
    if (!settled || trip_zero != 31) fail("the model gives no steady trip of the 0 at code 31 with the 1 inside the range");
    release_reset(1'b0, 5'd19, 1'b0);
    expect_search();
    dut.offset_v[16] = 0.0;
    dut.replica_current_scale = 1.0;
    end_case();

    // Crossed window: the replica's bit taken inverted
    begin_case("window_crossed");
    bypass_ready(5'(default_code));
    write_word(4'd5, KEPT);
    write_word(4'd6, KEPT);
    invert = 1'b1;
    release_reset(1'b0, 5'd19, 1'b0);
    expect_refusal();
    invert = 1'b0;
    release dut.replica_q;
    bypass_ready(5'(default_code));
    expect_words_kept();
    end_case();

    // Equal trips: the 0 of replica row 1 stored as a 1
    begin_case("window_equal");
    bypass_ready(5'(default_code));
    write_word(4'd5, KEPT);
    write_word(4'd6, KEPT);
    force dut.replica_din = 1'b1;
    release_reset(1'b0, 5'd19, 1'b0);
    expect_refusal();
    release dut.replica_din;
    bypass_ready(5'(default_code));
    expect_words_kept();
    end_case();

    // Narrow window: a read current that leaves one code less than the least window
    begin_case("window_narrow");
    bypass_ready(5'(default_code));
    write_word(4'd5, KEPT);
    write_word(4'd6, KEPT);
    current_for_window(MIN_WINDOW - 1);
    take_trips();
    release_reset(1'b0, 5'd19, 1'b0);
    expect_refusal();
    dut.replica_current_scale = 1.0;
    bypass_ready(5'(default_code));
    expect_words_kept();
    end_case();

    // The least window is taken
    begin_case("window_least");
    current_for_window(MIN_WINDOW);
    take_trips();
    release_reset(1'b0, 5'd19, 1'b0);
    expect_search();
    dut.replica_current_scale = 1.0;
    end_case();

    $display("bench_failures = %0d", bench_failures);
    $finish;
  end

  // The cases end long before this, so reaching it leaves the bench's last line out.
  initial begin
    #2ms;
    $fatal(1, "calibration bench stopped at its time limit in case %s", case_name);
  end

endmodule
