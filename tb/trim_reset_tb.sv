// Reset test of the trim engine in Icarus: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module trim_reset_tb;

  // TIMING IN CLK_REF CYCLES
  localparam int GateCycles = 1 << 20;
  localparam int SettleCycles = 1 << 14;
  localparam int MeasureCycles = SettleCycles + GateCycles;
  localparam int ResetCycles = 10;
  localparam int Outputs = 17;                       // output bits

  logic        clk_ref = 1'b0;
  logic        clk_xo = 1'b0;
  logic        rst_n;
  logic        trim_start = 1'b0;
  logic [22:0] target_count = 23'd4194304;
  logic [5:0]  fuse_code = 6'b100101;

  logic [5:0] code;
  logic [5:0] fuse_data;
  logic       fuse_prog;
  logic       trim_busy;
  logic       trim_done;
  logic       trim_range;
  logic       trim_fail;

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

  // CLOCKS
  // clk_xo runs 200 ppm above 40 MHz, inside the pulling range, and unrelated to clk_ref.
  always #50 clk_ref = ~clk_ref;
  always #12.4975 clk_xo = ~clk_xo;

  // SAMPLING
  logic [Outputs-1:0] outputs;
  logic [Outputs-1:0] unknown = '0;
  logic               sampling = 1'b0;
  longint             samples = 0;
  int                 code_steps = 0;
  logic [5:0]         last_code = '0;

  assign outputs = {code, fuse_data, fuse_prog, trim_busy, trim_done, trim_range, trim_fail};

  always @(negedge clk_ref)
    if (sampling) begin
      samples <= samples + 1;
      for (int index = 0; index < Outputs; index++)
        if ($isunknown(outputs[index])) unknown[index] <= 1'b1;
      if (trim_busy && code !== last_code) code_steps <= code_steps + 1;
      last_code <= code;
    end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #10;
  endtask

  task automatic pulse_start();
    trim_start = 1'b1;
    cycles(4);
    trim_start = 1'b0;
  endtask

  // SEQUENCE
  // Reset, a trim through its first count into the second, a reset inside that
  // gate, and a second start.
  initial begin
    rst_n = 1'b1;
    #5 rst_n = 1'b0;
    #5 sampling = 1'b1;
    cycles(ResetCycles);
    rst_n = 1'b1;
    cycles(ResetCycles);
    pulse_start();
    cycles(MeasureCycles + SettleCycles + GateCycles / 2);
    rst_n = 1'b0;
    cycles(ResetCycles);
    rst_n = 1'b1;
    cycles(ResetCycles);
    pulse_start();
    cycles(SettleCycles + 1000);
    $display("samples = %0d", samples);
    $display("code_steps = %0d", code_steps);
    $display("unknown_outputs = %0d", $countones(unknown));
    for (int index = 0; index < Outputs; index++)
      if (unknown[index]) $display("unknown output bit %0d", index);
    $display("trim_reset finished");
    $finish;
  end

endmodule
