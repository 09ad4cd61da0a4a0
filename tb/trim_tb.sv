// Testbench of the trim engine around the oscillator model, one production trim a run.
`timescale 1ns / 1ps

module trim_tb;

  // TIMING IN CLK_REF CYCLES
  localparam int GateCycles = 1 << 20;
  localparam int SettleCycles = 1 << 14;
  localparam int TimeoutCycles = 1 << 21;
  localparam int MeasureCycles = SettleCycles + GateCycles;
  localparam int BlowCycles = 640;                   // one fuse bit, 64 us
  localparam int ResetCycles = 10;
  localparam int PulseCycles = 1 << 12;
  localparam real CycleNs = 100.0;
  localparam longint LongestTrim = 8 * (longint'(SettleCycles) + GateCycles + TimeoutCycles) + 8192;

  // STIMULUS
  string  case_name;
  string  scenario;
  real    offset_ppm;
  real    drift_ppm;
  longint target_value;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        trim_start = 1'b0;
  logic [22:0] target_count;
  logic        xo_en = 1'b1;
  real         vreg_v = 1.2;
  real         crystal_ppm;

  // DUT AND MODEL
  logic       clk_xo;
  logic [5:0] code;
  logic [5:0] fuse_code;
  logic [5:0] fuse_data;
  logic       fuse_prog;
  logic       trim_busy;
  logic       trim_done;
  logic       trim_range;
  logic       trim_fail;

  luaxo_model #(`MODEL_PARAMS) model (
    .en(xo_en),
    .code(code),
    .offset_ppm(crystal_ppm),
    .vreg_v(vreg_v),
    .clk_xo(clk_xo)
  );

  trim_engine engine (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .trim_start(trim_start),
    .target_count(target_count),
    .clk_xo(clk_xo),
    .fuse_code(fuse_code),
    .code(code),
    .fuse_data(fuse_data),
    .fuse_prog(fuse_prog),
    .trim_busy(trim_busy),
    .trim_done(trim_done),
    .trim_range(trim_range),
    .trim_fail(trim_fail)
  );

  always #(CycleNs / 2) clk_ref = ~clk_ref;           // 10 MHz tester reference

  // PIN MONITOR
  // One process on a vector of the slow outputs, because Verilator evaluates every
  // event control in every time step, and clk_xo makes 80 million of those a gate.
  logic [8:0] pins;
  logic [8:0] last_pins = '0;
  int         pulses = 0;
  int         prog_falls = 0;
  int         data_moves = 0;
  int         data_moves_in_pulse = 0;
  int         busy_starts = 0;
  realtime    prog_rise = 0.0;
  realtime    prog_fall = 0.0;
  realtime    data_time = 0.0;
  realtime    setup_ns = -1.0;
  logic [5:0] pulse_data = '0;
  event       prog_rose;

  assign pins = {trim_done, trim_busy, fuse_prog, fuse_data};

  always @(pins) begin
    if (rst_n && pins[5:0] !== last_pins[5:0]) begin
      data_moves = data_moves + 1;
      data_time = $realtime;
      if (fuse_prog) data_moves_in_pulse = data_moves_in_pulse + 1;
    end
    if (fuse_prog && !last_pins[6]) begin
      pulses = pulses + 1;
      prog_rise = $realtime;
      pulse_data = fuse_data;
      setup_ns = prog_rise - data_time;
      -> prog_rose;
    end
    if (!fuse_prog && last_pins[6]) begin
      prog_falls = prog_falls + 1;
      prog_fall = $realtime;
    end
    if (trim_busy && !last_pins[7]) busy_starts = busy_starts + 1;
    last_pins = pins;
  end

  // FUSE ARRAY
  // Bits blow one after another from bit 5 down, each after BlowCycles of an unbroken
  // pulse, so a pulse cut short leaves a partly programmed code. Blown bits survive
  // rst_n.
  logic [5:0] fuse_bits = '0;

  assign fuse_code = fuse_bits;

  always @(prog_rose) begin : blow
    int falls;
    falls = prog_falls;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      #(BlowCycles * CycleNs);
      if (prog_falls != falls) break;
      if (fuse_data[bit_index]) fuse_bits[bit_index] = 1'b1;
    end
  end

  // TESTER FREQUENCY METER
  // Reciprocal count: whole clk_xo periods over one gate, timed by their own edges.
  logic    measuring = 1'b0;
  longint  meter_edges = 0;
  realtime meter_first = 0.0;
  realtime meter_last = 0.0;

  always @(posedge clk_xo)
    if (measuring) begin
      if (meter_edges == 0) meter_first = $realtime;
      meter_last = $realtime;
      meter_edges = meter_edges + 1;
    end

  // Waits are delays in whole clk_ref cycles, started 10 ns after a rising edge.
  task automatic cycles(input longint count);
    #(real'(count) * CycleNs);
  endtask

  task automatic measure_hz(output real frequency);
    cycles(SettleCycles);
    meter_edges = 0;
    measuring = 1'b1;
    cycles(GateCycles);
    measuring = 1'b0;
    if (meter_edges > 1) frequency = real'(meter_edges - 1) / ((meter_last - meter_first) * 1.0e-9);
    else frequency = 0.0;
  endtask

  task automatic reset_engine();
    rst_n = 1'b0;
    cycles(ResetCycles);
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic pulse_start();
    trim_start = 1'b1;
    cycles(4);
    trim_start = 1'b0;
  endtask

  // RESULTS
  function automatic void result_int(string key, longint value);
    $display("result %s %0d", key, value);
  endfunction

  function automatic void result_real(string key, real value);
    $display("result %s %.6f", key, value);
  endfunction

  function automatic void print_table();
    for (int table_code = 0; table_code < 64; table_code++)
      $display("table %0d %.6f", table_code, model.target_hz(6'(table_code), crystal_ppm, vreg_v));
  endfunction

  // DISTURBANCES DURING THE TRIM
  // Plain processes on events, because forks and level waits are evaluated in every
  // time step and made the run twice as long.
  event trim_started;
  logic watchdog = 1'b0;

  initial begin
    @(trim_started);
    cycles(LongestTrim);
    watchdog = 1'b1;
  end

  initial begin
    @(trim_started);
    if (scenario == "start_busy") begin
      cycles(MeasureCycles + GateCycles / 2);
      pulse_start();
    end
  end

  initial begin
    @(trim_started);
    if (scenario == "drift") begin
      cycles(6 * MeasureCycles + SettleCycles / 2);
      crystal_ppm = offset_ppm + drift_ppm;
    end
  end

  // SEQUENCE
  realtime    start_time;
  int         starts_before;
  real        frequency;
  logic [5:0] searched_code;
  logic       interrupt_pulse = 1'b0;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "trim";
    if (!$value$plusargs("offset=%f", offset_ppm)) offset_ppm = 0.0;
    if (!$value$plusargs("drift=%f", drift_ppm)) drift_ppm = 0.0;
    if (!$value$plusargs("target=%d", target_value)) target_value = 64'd1 << 22;
    target_count = 23'(target_value);
    crystal_ppm = offset_ppm;
    xo_en = scenario != "open";
    interrupt_pulse = scenario == "reset_pulse";
    $display("case %s scenario %s", case_name, scenario);
    print_table();
    if (scenario == "table") begin
      $display("result finished 1");
      $finish;
    end

    // untrimmed part reads its fuses
    #(ResetCycles * CycleNs + 60.0);
    rst_n = 1'b1;
    cycles(4);
    result_int("untrimmed_code", 64'(code));
    result_int("untrimmed_fuse_code", 64'(fuse_code));

    // reset in the third count, then a clean trim
    if (scenario == "reset_search") begin
      pulse_start();
      cycles(2 * MeasureCycles + SettleCycles + GateCycles / 2);
      rst_n = 1'b0;
      #20;
      result_int("rest_code", 64'(code));
      result_int("rest_fuse_code", 64'(fuse_code));
      result_int("rest_fuse_data", 64'(fuse_data));
      result_int("rest_flags", 64'({trim_busy, trim_done, trim_range, trim_fail, fuse_prog}));
      cycles(ResetCycles);
      #80 rst_n = 1'b1;
      cycles(4);
    end

    starts_before = busy_starts;
    start_time = $realtime;
    pulse_start();

    -> trim_started;
    while (!(trim_done || watchdog || (interrupt_pulse && fuse_prog)))
      @(pins or watchdog);
    #10;
    searched_code = code;
    if (interrupt_pulse) begin
      if (fuse_prog) begin
        cycles(PulseCycles / 2);
        rst_n = 1'b0;
        #20;
      end
      result_int("interrupted_pulse_cycles", pulses > 0 ? 64'($rtoi((prog_fall - prog_rise) / CycleNs)) : 0);
    end

    result_int("done", 64'(trim_done));
    result_int("busy", 64'(trim_busy));
    result_int("fail", 64'(trim_fail));
    result_int("range", 64'(trim_range));
    result_int("searched_code", 64'(searched_code));
    result_int("busy_starts", 64'(busy_starts - starts_before));
    result_int("trim_cycles", 64'($rtoi(($realtime - start_time) / CycleNs)));

    // searched code held until rst_n
    if (rst_n) begin
      cycles(SettleCycles);
      result_int("held_code", 64'(code));
      result_int("held_done", 64'(trim_done));
    end

    result_int("pulses", 64'(pulses));
    result_int("pulse_cycles", pulses > 0 ? 64'($rtoi((prog_fall - prog_rise) / CycleNs)) : 0);
    result_int("pulse_data", 64'(pulse_data));
    result_int("setup_cycles", 64'($rtoi(setup_ns / CycleNs)));
    result_int("data_moves", 64'(data_moves));
    result_int("data_moves_in_pulse", 64'(data_moves_in_pulse));

    // production: reset, fuses drive the code, measure again
    reset_engine();
    result_int("fuse_code", 64'(fuse_code));
    result_int("fused_code", 64'(code));
    if (pulses > 0) begin
      measure_hz(frequency);
      result_real("fused_hz", frequency);
    end
    result_real("target_hz", real'(target_value) * 1.0e9 / (CycleNs * real'(GateCycles)));
    $display("result finished 1");
    $finish;
  end

endmodule
