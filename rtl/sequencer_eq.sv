// Wake-up sequencer of the equalizer: the shared sequencer with its order logic.
module sequencer_eq (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  input  logic order,
  output logic en1,
  output logic en2,
  output logic hold,
  output logic ready,
  output logic pin1,
  output logic dump1,
  output logic load1,
  output logic pin2,
  output logic dump2
);

  sequencer_core #(.ORDER_LOGIC(1'b1)) core (
    .clk, .rst_n, .wake, .order, .en(en1), .en2, .hold, .ready, .pin1, .dump1, .load1, .pin2, .dump2
  );

endmodule
