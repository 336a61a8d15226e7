// ----------------------------------------------------------------------------
// gain_ctrl.sv  gain-step control of the cascode switches
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic gain_low,
  output logic main_on,
  output logic dump_on,
  output logic low_gain
);

  // ---------------------------------------------------------------- reset
  // Asserted at once, released on the second clock edge after rst_n rises.
  logic reset_meta_n, reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end
  end

  // ---------------------------------------------------------------- synchronisers
  logic en_meta, en_sync;
  logic request_meta, request;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en_meta      <= 1'b0;
      en_sync      <= 1'b0;
      request_meta <= 1'b0;
      request      <= 1'b0;
    end else begin
      en_meta      <= en;
      en_sync      <= en_meta;
      request_meta <= gain_low;
      request      <= request_meta;
    end
  end

  // ---------------------------------------------------------------- step sequence
  // target is the mode of the last change and elapsed the cycles since it was
  // taken, held at 7 once the dwell is over. A change is taken when the dwell
  // is over and the request differs from target. Its first edge turns on the
  // incoming switch at once, its second edge turns off the outgoing switch two
  // cycles later, so the cascode is never left without a conducting branch.
  logic       target;
  logic [2:0] elapsed;

  wire dwell_over = (elapsed == 3'd7);
  wire take       = dwell_over && (request != target);
  wire second     = (elapsed == 3'd1);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      target   <= 1'b0;
      elapsed  <= 3'd7;
      main_on  <= 1'b1;
      dump_on  <= 1'b0;
      low_gain <= 1'b0;
    end else if (!en_sync) begin
      target   <= 1'b0;
      elapsed  <= 3'd7;
      main_on  <= 1'b1;
      dump_on  <= 1'b0;
      low_gain <= 1'b0;
    end else if (take) begin
      target  <= request;
      elapsed <= 3'd0;
      if (request)
        dump_on <= 1'b1;
      else
        main_on <= 1'b1;
    end else begin
      if (!dwell_over)
        elapsed <= elapsed + 3'd1;
      if (second) begin
        if (target)
          main_on <= 1'b0;
        else
          dump_on <= 1'b0;
        low_gain <= target;
      end
    end
  end

endmodule
