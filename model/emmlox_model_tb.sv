// Emmlox model maps and check points

`timescale 1ps/1fs

module emmlox_model_tb;

  localparam int CODES = 8;
  localparam int FREQUENCIES = 33;
  localparam real FOUT_FIRST = 24e9;
  localparam real FOUT_STEP = 0.25e9;
  localparam int LEVELS = 5;
  localparam real LEVEL_FIRST = -10.0;
  localparam real LEVEL_STEP = 2.5;
  localparam int SETTLE_LIMIT = 400;
  localparam int CHECKS_MAX = 16;

  real fin_hz = 0.0;
  real pin_dbm = -10.0;
  real phase_deg = 0.0;
  logic [2:0] band = 3'd0;
  logic en = 1'b0;
  logic qe_en = 1'b1;
  real a3_i, a3_q, ph3_i, ph3_q, a1_i, a1_q, tau_s;
  logic regen;

  emmlox_model model (
    .fin_hz(fin_hz), .pin_dbm(pin_dbm), .phase_deg(phase_deg), .band(band), .en(en), .qe_en(qe_en),
    .a3_i(a3_i), .a3_q(a3_q), .ph3_i(ph3_i), .ph3_q(ph3_q), .a1_i(a1_i), .a1_q(a1_q),
    .tau_s(tau_s), .regen(regen)
  );

  string out_dir = ".";
  string checks_path = "";
  int checks = 0;
  string check_labels [CHECKS_MAX];
  int check_codes [CHECKS_MAX];
  real check_fouts [CHECKS_MAX];
  real check_pins [CHECKS_MAX];
  real gain_db [CODES*FREQUENCIES*LEVELS];
  real suppression_db [CODES*FREQUENCIES*LEVELS];
  real swing [CODES*FREQUENCIES*LEVELS];

  // 3f voltage at the core's input pins, the source's third harmonic 10 dB down
  function automatic real input_3f(input real level);
    return $sqrt(8.0*100.0*1e-3*(10.0**(level/10.0)))/2.0*(10.0**(-10.0/20.0));
  endfunction

  // Apply one point and wait until the outputs hold still for one tau
  task automatic apply(input int code, input real fout, input real level, input bit enable, input bit enhance);
    real last_a3, last_a1, last_ph3;
    int count;
    band = code[2:0];
    fin_hz = fout/3.0;
    pin_dbm = level;
    en = enable;
    qe_en = enhance;
    #1;
    count = 0;
    do begin
      last_a3 = a3_i;
      last_a1 = a1_i;
      last_ph3 = ph3_i;
      #(tau_s*1e12);
      count++;
      if (count > SETTLE_LIMIT)
        $fatal(1, "emmlox_model_tb: code %0d, %g Hz, %g dBm did not settle in %0d tau", code, fout, level, SETTLE_LIMIT);
    end while (a3_i != last_a3 || a1_i != last_a1 || ph3_i != last_ph3);
  endtask

  task automatic write_point(input int fd, input string label, input int code, input real fout, input real level);
    real gain, suppression;
    gain = a3_i > 0.0 ? 20.0*$log10(a3_i/input_3f(level)) : -999.0;
    suppression = a1_i > 0.0 && a3_i > 0.0 ? 20.0*$log10(a3_i/a1_i) : -999.0;
    $fdisplay(fd, "%s %0d %.6e %.3f %.9e %.9e %.6f %.6f %.9e %.9e %.6e %0d %.6f %.6f",
              label, code, fout, level, a3_i, a3_q, ph3_i, ph3_q, a1_i, a1_q, tau_s, regen, gain, suppression);
  endtask

  initial begin
    int fd, list_fd, index, best, count, check_code;
    real fout, level, check_fout, check_pin;
    string header, line, check_label;
    void'($value$plusargs("OUT=%s", out_dir));
    if (!$value$plusargs("CHECKS=%s", checks_path)) $fatal(1, "emmlox_model_tb: +CHECKS=file of check points is missing");
    header = "label code fout_hz pin_dbm a3_i a3_q ph3_i ph3_q a1_i a1_q tau_s regen gain_db suppression_db";

    // check points, each line "label code fout_hz pin_dbm"
    fd = $fopen({out_dir, "/check.txt"}, "w");
    if (fd == 0) $fatal(1, "emmlox_model_tb: cannot write %s/check.txt", out_dir);
    $fdisplay(fd, "%s", header);
    list_fd = $fopen(checks_path, "r");
    if (list_fd == 0) $fatal(1, "emmlox_model_tb: cannot open %s", checks_path);
    while (!$feof(list_fd)) begin
      line = "";
      count = $fgets(line, list_fd);
      check_label = "";
      if (count > 0) count = $sscanf(line, "%s %d %g %g", check_label, check_code, check_fout, check_pin);
      if (count > 0) begin
        if (count != 4 || check_code < 0 || check_code >= CODES || checks >= CHECKS_MAX)
          $fatal(1, "emmlox_model_tb: %s: unreadable line: %s", checks_path, line);
        check_labels[checks] = check_label;
        check_codes[checks] = check_code;
        check_fouts[checks] = check_fout;
        check_pins[checks] = check_pin;
        checks = checks + 1;
      end
    end
    $fclose(list_fd);
    if (checks == 0) $fatal(1, "emmlox_model_tb: %s holds no check point", checks_path);
    for (int point = 0; point < checks; point++) begin
      apply(check_codes[point], check_fouts[point], check_pins[point], 1'b1, 1'b1);
      write_point(fd, check_labels[point], check_codes[point], check_fouts[point], check_pins[point]);
    end

    // first check point with gm2 off, and powered down
    apply(check_codes[0], check_fouts[0], check_pins[0], 1'b1, 1'b0);
    write_point(fd, "plain", check_codes[0], check_fouts[0], check_pins[0]);
    apply(check_codes[0], check_fouts[0], check_pins[0], 1'b0, 1'b1);
    write_point(fd, "off", check_codes[0], check_fouts[0], check_pins[0]);
    $fclose(fd);
    $display("emmlox_model_tb: %0d check points written", checks);

    // amplitude map, every code, frequency and level
    fd = $fopen({out_dir, "/amplitude.txt"}, "w");
    if (fd == 0) $fatal(1, "emmlox_model_tb: cannot write %s/amplitude.txt", out_dir);
    $fdisplay(fd, "%s", header);
    for (int code = 0; code < CODES; code++) begin
      for (int step = 0; step < FREQUENCIES; step++) begin
        fout = FOUT_FIRST + step*FOUT_STEP;
        for (int point = 0; point < LEVELS; point++) begin
          level = LEVEL_FIRST + point*LEVEL_STEP;
          apply(code, fout, level, 1'b1, 1'b1);
          write_point(fd, "map", code, fout, level);
          index = (code*FREQUENCIES + step)*LEVELS + point;
          swing[index] = a3_i;
          gain_db[index] = 20.0*$log10(a3_i/input_3f(level));
          suppression_db[index] = 20.0*$log10(a3_i/a1_i);
        end
      end
      $display("emmlox_model_tb: code %0d mapped", code);
    end
    $fclose(fd);

    // band map, best code at each frequency and level
    fd = $fopen({out_dir, "/band.txt"}, "w");
    if (fd == 0) $fatal(1, "emmlox_model_tb: cannot write %s/band.txt", out_dir);
    $fdisplay(fd, "fout_hz pin_dbm code a3 gain_db suppression_db");
    for (int step = 0; step < FREQUENCIES; step++) begin
      for (int point = 0; point < LEVELS; point++) begin
        best = 0;
        for (int code = 1; code < CODES; code++)
          if (gain_db[(code*FREQUENCIES + step)*LEVELS + point] > gain_db[(best*FREQUENCIES + step)*LEVELS + point])
            best = code;
        index = (best*FREQUENCIES + step)*LEVELS + point;
        $fdisplay(fd, "%.6e %.3f %0d %.9e %.6f %.6f", FOUT_FIRST + step*FOUT_STEP, LEVEL_FIRST + point*LEVEL_STEP,
                  best, swing[index], gain_db[index], suppression_db[index]);
      end
    end
    $fclose(fd);
    $display("emmlox_model_tb: maps written");
    $finish;
  end

endmodule
