// Control logic load bench
`timescale 1ps/1fs

module ctrl_tb;

  localparam real HALF_PS = 10000.0;
  localparam real DATA_PS = 3000.0;
  localparam real SETTLE_TAUS = 5.0;
  localparam real LATE_TAUS = 60.0;
  localparam real SETTLE_SHARE = 0.01;
  localparam real FLOOR_V = 1e-6;
  localparam real MIN_A3_V = 1e-4;
  localparam logic [4:0] RESET_WORD = 5'b00_100;

  logic sclk = 0, sdi = 0, sle = 0, rst_n = 1;
  logic [2:0] band;
  logic en, qe_en;

  real fin_hz, pin_dbm = -5.0, phase_deg = 0.0;
  real a3_i, a3_q, ph3_i, ph3_q, a1_i, a1_q, tau_s;
  logic regen;

  integer failures = 0;
  bit [31:0] seen = 0;
  bit watching = 0;
  bit edge_sle = 0;
  realtime edge_time = -1;

  emmlox_ctrl dut (
    .sclk, .sdi, .sle, .rst_n, .band, .en, .qe_en
  );

  emmlox_model model (
    .fin_hz, .pin_dbm, .phase_deg, .band, .en, .qe_en,
    .a3_i, .a3_q, .ph3_i, .ph3_q, .a1_i, .a1_q, .tau_s, .regen
  );

  // hold the input at the centre of the selected code (3f from 31.6 to 24.2 GHz)
  always @(band) fin_hz = (31.6e9 - band * (31.6e9 - 24.2e9) / 7.0) / 3.0;

  // note the state of sle at every rising edge
  always @(posedge sclk) begin
    edge_time = $realtime;
    edge_sle = sle;
  end

  // flag any output change that is not a load
  always @(band, en, qe_en)
    if (watching && !(edge_sle && $realtime == edge_time)) begin
      failures++;
      $display("ctrl_bench: FAIL outputs changed to %b at %0.3f ns without a load",
               {en, qe_en, band}, $realtime / 1000.0);
    end

  task automatic fail(input string what);
    failures++;
    $display("ctrl_bench: FAIL %s", what);
  endtask

  // shift one bit, data set up after the falling edge
  task automatic shift_bit(input logic bit_value);
    #(DATA_PS) sdi = bit_value; sle = 0;
    #(HALF_PS - DATA_PS) sclk = 1;
    #(HALF_PS) sclk = 0;
  endtask

  // load a word and judge the outputs and the model's 3f response
  task automatic load_word(input logic [4:0] word);
    real before_i, before_q, early_i, early_q, late_i, late_q, tau_ps;
    real tolerance_i, tolerance_q;
    realtime t_load;

    for (int b = 4; b >= 0; b--)
      shift_bit(word[b]);

    #(DATA_PS) sle = 1;
    #(HALF_PS - DATA_PS);
    before_i = a3_i;
    before_q = a3_q;
    sclk = 1;
    t_load = $realtime;

    #1;
    if ({en, qe_en, band} !== word)
      fail($sformatf("word %b loaded as %b", word, {en, qe_en, band}));
    tau_ps = tau_s * 1e12;
    if (!(tau_ps > 1.0 && tau_ps < 1e6)) begin
      fail($sformatf("word %b: tau_s of %g s out of range", word, tau_s));
      tau_ps = 1000.0;
    end

    // sample at 5 tau, then long after
    #(SETTLE_TAUS * tau_ps - 1.0);
    early_i = a3_i;
    early_q = a3_q;
    if ($realtime < t_load + HALF_PS)
      #(t_load + HALF_PS - $realtime);
    sclk = 0;
    if ($realtime < t_load + LATE_TAUS * tau_ps)
      #(t_load + LATE_TAUS * tau_ps - $realtime);
    late_i = a3_i;
    late_q = a3_q;

    tolerance_i = SETTLE_SHARE * ((late_i > before_i) ? late_i - before_i : before_i - late_i) + FLOOR_V;
    tolerance_q = SETTLE_SHARE * ((late_q > before_q) ? late_q - before_q : before_q - late_q) + FLOOR_V;
    if (!(early_i - late_i <= tolerance_i && late_i - early_i <= tolerance_i))
      fail($sformatf("word %b: a3_i %g V at 5 tau against %g V later", word, early_i, late_i));
    if (!(early_q - late_q <= tolerance_q && late_q - early_q <= tolerance_q))
      fail($sformatf("word %b: a3_q %g V at 5 tau against %g V later", word, early_q, late_q));
    if (en === 1'b0 && !(late_i < FLOOR_V && late_i > -FLOOR_V && late_q < FLOOR_V && late_q > -FLOOR_V))
      fail($sformatf("word %b: a3 %g V, %g V with en low", word, late_i, late_q));
    if (en === 1'b1 && !(late_i > MIN_A3_V && late_q > MIN_A3_V))
      fail($sformatf("word %b: a3 %g V, %g V with en high", word, late_i, late_q));

    $display("ctrl_bench: word %b, band %0d en %b qe_en %b, tau %0.3f ns, a3_i %0.4f V a3_q %0.4f V, regen %b",
             word, band, en, qe_en, tau_ps / 1000.0, late_i, late_q, regen);
  endtask

  initial begin
    logic [4:0] word;

    // reset first
    #(HALF_PS) rst_n = 0;
    #(HALF_PS) rst_n = 1;
    #1;
    if ({en, qe_en, band} !== RESET_WORD)
      fail($sformatf("reset word %b", {en, qe_en, band}));
    #(HALF_PS);
    watching = 1;

    // load every word once, in an order that toggles the enables often
    for (int i = 0; i < 32; i++) begin
      word = 5'((i * 13) % 32);
      load_word(word);
      seen[word] = 1;
    end
    if (seen !== 32'hffff_ffff)
      fail($sformatf("words covered %h", seen));

    // return to the reset word
    load_word(RESET_WORD);
    #(DATA_PS) sle = 0;
    #(HALF_PS);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
