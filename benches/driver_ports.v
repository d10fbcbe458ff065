// Vector ports for the pin driver, because ngspice's Verilator shim takes one input and one output bus.
`timescale 1ns/1ps

module driver_ports #(
  parameter int MODE = 0
) (
  input  logic [19:0] in_bus,
  output logic [35:0] out_bus
);

  niakeep_driver #(.MODE(MODE)) driver (
    .clk(in_bus[19]), .dout(in_bus[18:3]), .ready(in_bus[2]), .sleep_ack(in_bus[1]), .cal_done(in_bus[0]),
    .rst_n(out_bus[35]), .cs(out_bus[34]), .we(out_bus[33]), .cal(out_bus[32]), .sleep(out_bus[31]),
    .addr(out_bus[30:27]), .din(out_bus[26:11]), .bits_correct(out_bus[10:2]), .first_read(out_bus[1]),
    .done(out_bus[0])
  );

endmodule
