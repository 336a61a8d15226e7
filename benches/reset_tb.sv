// ----------------------------------------------------------------------------
// reset_tb.sv  gain_ctrl outputs through reset with unknown inputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  // ---------------------------------------------------------------- timing
  localparam real PERIOD_NS   = 31.25;
  localparam real KNOWN_NS    = 200.0;
  localparam real RELEASE_NS  = 307.0;
  localparam int  LOW_CYCLES  = 40;
  localparam int  HIGH_CYCLES = 40;

  // ---------------------------------------------------------------- design
  logic clk, rst_n, en, gain_low;
  logic main_on, dump_on, low_gain;
  string phase = "reset";
  int samples = 0;

  gain_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .gain_low (gain_low),
    .main_on  (main_on),
    .dump_on  (dump_on),
    .low_gain (low_gain)
  );

  task automatic sample();
    $display("sample %s %0d %b %b %b", phase, $realtime * 1000.0, main_on, dump_on, low_gain);
    samples++;
  endtask

  // ---------------------------------------------------------------- stimulus
  // Reset falls from X at time 0, which the flops see as a negative edge. Every
  // other input stays X until KNOWN_NS, and the clock runs from then on.
  initial begin
    rst_n    = 1'b0;
    clk      = 1'bx;
    en       = 1'bx;
    gain_low = 1'bx;

    #(KNOWN_NS);
    en       = 1'b1;
    gain_low = 1'b1;
    clk      = 1'b0;
    fork
      forever #(PERIOD_NS / 2) clk = ~clk;
    join_none

    #(RELEASE_NS - KNOWN_NS);
    rst_n = 1'b1;
    phase = "run";

    repeat (LOW_CYCLES) @(posedge clk);
    gain_low = 1'b0;
    repeat (HIGH_CYCLES) @(posedge clk);
    en = 1'b0;
    repeat (8) @(posedge clk);

    #1;
    $display("done %0d", samples);
    $finish(0);
  end

  // ---------------------------------------------------------------- sampling
  // every 5 ns, and at every change of an output after time 0
  initial begin
    #1;
    forever begin
      sample();
      #5;
    end
  end

  initial begin
    #1;
    forever begin
      @(main_on or dump_on or low_gain);
      sample();
    end
  end

endmodule
