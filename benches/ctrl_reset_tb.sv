// Control logic reset test
`timescale 1ps/1fs

module ctrl_reset_tb;

  localparam real HALF_PS = 10000.0;
  localparam real DATA_PS = 3000.0;
  localparam int RESETS = 300;
  localparam logic [4:0] RESET_WORD = 5'b00_100;

  logic sclk = 0, sdi = 0, sle = 0, rst_n = 1;
  logic [2:0] band;
  logic en, qe_en;

  integer seed = 20240;
  integer unknown_outputs = 0;
  integer checks = 0;

  emmlox_ctrl dut (
    .sclk, .sdi, .sle, .rst_n, .band, .en, .qe_en
  );

  // count the outputs that are unknown or off the reset word
  task automatic check_reset(input string where);
    logic [4:0] word;
    int bad;
    word = {en, qe_en, band};
    bad = 0;
    for (int b = 0; b < 5; b++)
      if (word[b] !== RESET_WORD[b])
        bad++;
    checks++;
    if (bad > 0)
      $display("ctrl_bench: reset FAIL %0d outputs at %b %s, %0.3f ns", bad, word, where, $realtime / 1000.0);
    unknown_outputs += bad;
  endtask

  task automatic shift_bit(input logic bit_value, input logic load);
    #(DATA_PS) sdi = bit_value; sle = load;
    #(HALF_PS - DATA_PS) sclk = 1;
    #(HALF_PS) sclk = 0;
  endtask

  // shift a word and load it
  task automatic send(input logic [4:0] word, input int bits);
    for (int b = bits - 1; b >= 0; b--)
      shift_bit(word[b], 1'b0);
    shift_bit(1'b0, 1'b1);
    #(DATA_PS) sle = 0;
    #(HALF_PS - DATA_PS);
  endtask

  initial begin
    logic [4:0] word;
    int bits;
    int assert_ps, low_ps;

    for (int trial = 0; trial < RESETS; trial++) begin
      // set a random word first, except in the first trial, which starts unknown
      if (trial > 0)
        send(5'($random(seed)), 5);

      // reset at a random time in the next shift and load
      bits = 1 + {$random(seed)} % 5;
      word = 5'($random(seed));
      assert_ps = {$random(seed)} % (2 * (bits + 1) * int'(HALF_PS));
      low_ps = 100 + {$random(seed)} % 30000;
      fork
        send(word, bits);
        begin
          #(assert_ps) rst_n = 0;
          #1 check_reset("just after reset asserted");
          #(low_ps) check_reset("with reset held");
        end
      join

      // release reset with sclk idle, then clock once without a load
      #(HALF_PS) rst_n = 1;
      #1 check_reset("just after release");
      shift_bit(1'b1, 1'b0);
      check_reset("after a shift");
      #(HALF_PS);

      if ((trial + 1) % 50 == 0)
        $display("ctrl_bench: reset trial %0d of %0d, %0d checks, %0d outputs wrong so far",
                 trial + 1, RESETS, checks, unknown_outputs);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
