// Pin driver and read checker for the transistor-level testbenches of the macro.
`timescale 1ns/1ps

module niakeep_driver #(
  parameter int MODE = 0,              // 0 rw, 1 macro, 2 search, 3 retention, 4 wake, 5 sleep
  parameter int SLEEP_CYCLES = 250,    // 5 us at 50 MHz
  parameter int TIMEOUT_CYCLES = 6000
) (
  input  logic        clk,
  input  logic [15:0] dout,
  input  logic        ready,
  input  logic        sleep_ack,
  input  logic        cal_done,
  output logic        rst_n,
  output logic        cs,
  output logic        we,
  output logic        cal,
  output logic        sleep,
  output logic [3:0]  addr,
  output logic [15:0] din,
  output logic [8:0]  bits_correct,
  output logic        first_read,      // rises at the edge where the first read after wake is valid and correct
  output logic        done
);

  localparam int MODE_RW = 0, MODE_MACRO = 1, MODE_SEARCH = 2, MODE_RETENTION = 3, MODE_WAKE = 4, MODE_SLEEP = 5;

  // CHECKERBOARD
  function automatic logic [15:0] pattern(input int word, input bit inverse);
    logic [15:0] row = (word % 2 == 0) ? 16'hAAAA : 16'h5555;
    return inverse ? ~row : row;
  endfunction

  // PIN DRIVE
  // Inputs change on the falling edge, half a cycle away from the edge that samples them.
  task automatic idle();
    @(negedge clk);
    cs = 0; we = 0;
  endtask

  task automatic write_word(input int word, input logic [15:0] data);
    @(negedge clk);
    cs = 1; we = 1; addr = word[3:0]; din = data;
  endtask

  task automatic read_word(input int word, input logic [15:0] data);
    @(negedge clk);
    cs = 1; we = 0; addr = word[3:0]; din = 16'h0000;
    @(negedge clk);
    cs = 0;
    // the read cycle follows the edge that sampled the request, and its data is valid at the next edge
    @(posedge clk);
    #0.05;
    bits_correct = bits_correct + 16 - $countones(dout ^ data);
    if (dout == data && MODE == MODE_WAKE && !first_read) first_read = 1;
  endtask

  // Waits are bounded, so a macro that never answers ends the run with a low count.
  task automatic wait_ready();
    for (int count = 0; !ready && count < TIMEOUT_CYCLES; count++) @(posedge clk);
  endtask

  task automatic wait_sleep_ack();
    for (int count = 0; !sleep_ack && count < TIMEOUT_CYCLES; count++) @(posedge clk);
  endtask

  task automatic wait_cal_done();
    for (int count = 0; !cal_done && count < TIMEOUT_CYCLES; count++) @(posedge clk);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // SEQUENCES
  initial begin
    rst_n = 0; cs = 0; we = 0; cal = 0; sleep = 0; addr = 0; din = 0;
    bits_correct = 0; first_read = 0; done = 0;
    cycles(4);
    @(negedge clk) rst_n = 1;
    wait_ready();
    cycles(2);

    case (MODE)
      MODE_RW: begin
        for (int pass = 0; pass < 2; pass++) begin
          for (int word = 0; word < 16; word += 5) write_word(word, pattern(word, pass));
          idle();
          for (int word = 0; word < 16; word += 5) read_word(word, pattern(word, pass));
        end
      end

      MODE_MACRO, MODE_SEARCH: begin
        @(negedge clk) cal = 1;
        wait_cal_done();
        @(negedge clk) cal = 0;
        cycles(2);
        if (MODE == MODE_MACRO) begin
          for (int word = 0; word < 16; word++) write_word(word, pattern(word, 0));
          idle();
        end
        @(negedge clk) sleep = 1;
        wait_sleep_ack();
        cycles(SLEEP_CYCLES);
        if (MODE == MODE_MACRO) begin
          @(negedge clk) sleep = 0;
          wait_ready();
          for (int word = 0; word < 16; word++) read_word(word, pattern(word, 0));
        end
      end

      MODE_RETENTION, MODE_SLEEP: begin
        if (MODE == MODE_RETENTION) begin
          for (int word = 0; word < 16; word++) write_word(word, pattern(word, 0));
          idle();
        end
        @(negedge clk) sleep = 1;
        wait_sleep_ack();
        cycles(SLEEP_CYCLES);
        if (MODE == MODE_RETENTION) begin
          @(negedge clk) sleep = 0;
          wait_ready();
          for (int word = 0; word < 16; word++) read_word(word, pattern(word, 0));
        end
      end

      MODE_WAKE: begin
        write_word(0, pattern(0, 0));
        idle();
        @(negedge clk) sleep = 1;
        wait_sleep_ack();
        cycles(SLEEP_CYCLES);
        @(negedge clk) sleep = 0;
        // request the read at once: the controller takes it on the first cycle with READY high
        @(negedge clk);
        cs = 1; we = 0; addr = 0;
        wait_ready();
        @(negedge clk) cs = 0;
        @(posedge clk);
        #0.05;
        bits_correct = 16 - $countones(dout ^ pattern(0, 0));
        if (dout == pattern(0, 0)) first_read = 1;
      end

      default: ;
    endcase

    cycles(2);
    done = 1;
  end

endmodule
