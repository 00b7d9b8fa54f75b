// Emmlox serial control

module emmlox_ctrl (
  input  logic       sclk,
  input  logic       sdi,
  input  logic       sle,
  input  logic       rst_n,
  output logic [2:0] band,
  output logic       en,
  output logic       qe_en
);

  localparam logic [4:0] RESET_WORD = 5'b00_100;

  logic [4:0] shift;

  // shift MSB first while sle is low
  // The shift register resets to the reset word too, so a load with no new
  // word after reset keeps the reset state.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)
      shift <= RESET_WORD;
    else if (!sle)
      shift <= {shift[3:0], sdi};

  // load the whole word at once
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)
      {en, qe_en, band} <= RESET_WORD;
    else if (sle)
      {en, qe_en, band} <= shift;

endmodule
