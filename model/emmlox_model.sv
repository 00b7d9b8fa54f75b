// Emmlox real-number model

`timescale 1ps/1fs

module emmlox_model #(parameter string PARAMS = "model/params_tt.txt") (
  input  real        fin_hz,
  input  real        pin_dbm,
  input  real        phase_deg,
  input  logic [2:0] band,
  input  logic       en,
  input  logic       qe_en,
  output real        a3_i, a3_q,
  output real        ph3_i, ph3_q,
  output real        a1_i, a1_q,
  output real        tau_s,
  output logic       regen
);

  localparam int CODES = 8;
  localparam int LEVELS_MAX = 16;
  localparam int POINTS_MAX = 128;
  localparam int SWINGS = 64;
  localparam int QUARTER_SAMPLES = 16;
  localparam real PI = 3.14159265358979;
  localparam real SWING_MIN = 1e-4;
  localparam real SWING_MAX = 10.0;
  localparam real TOLERANCE = 1e-4;
  localparam real REGEN_MARGIN = 0.99;

  // tank of each code, from the AC runs
  real centre_plain_hz [CODES];
  real centre_hz [CODES];
  real r_plain [CODES];
  real q_plain [CODES];
  real g_small [CODES];
  real divider [CODES];

  // gm2 pair of each code, from the bias and unit device runs
  real tail2_a [CODES];
  real r_emitter [CODES];
  real thermal_v;

  // switched pair currents against drive, from the held-tank transients
  int levels;
  real level_dbm [LEVELS_MAX];
  real i1_db [LEVELS_MAX];
  real i1_deg [LEVELS_MAX];
  real i3_db [LEVELS_MAX];
  real i3_deg [LEVELS_MAX];

  // tank under drive at one code's centre: swing, gm2 R and centre
  int loads;
  int load_code [LEVELS_MAX];
  real load_swing [LEVELS_MAX];
  real load_g [LEVELS_MAX];
  real load_centre_hz [LEVELS_MAX];

  // what the loaded points give every code: the share of the tank swing that
  // compresses gm2, and the change of tank capacitance
  real load_scale [LEVELS_MAX];
  real load_dcap [LEVELS_MAX];

  // impedance that the fundamental current sees, trap in place
  int points;
  real point_hz [POINTS_MAX];
  real z1_ohm [POINTS_MAX*CODES];

  // gm2 describing function of each code against the tank swing
  real compression [SWINGS*CODES];

  // targets of the present inputs and the values in force
  real target_a3, target_ph3, target_a1;
  real value_a3, value_ph3, value_a1;
  int revision = 0;
  bit loaded = 0;

  function automatic real wrap180(input real angle);
    real result;
    result = angle - 360.0*$floor((angle + 180.0)/360.0);
    return result;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real decibels(input real value);
    return 20.0*$log10(value);
  endfunction

  // Read the parameter file
  task automatic read_params(input string path);
    int fd, count, code, read_codes;
    string line, key;
    real values [10];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "emmlox_model: cannot open %s", path);
    levels = 0;
    loads = 0;
    points = 0;
    read_codes = 0;
    thermal_v = 0.0;
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count == 0) continue;
      key = "";
      count = $sscanf(line, "%s", key);
      if (count < 1 || key == "#" || key == "corner") continue;
      if (key == "thermal_voltage") begin
        count = $sscanf(line, "%s %g", key, thermal_v);
        if (count != 2) $fatal(1, "emmlox_model: %s: unreadable line: %s", path, line);
      end else if (key == "code") begin
        count = $sscanf(line, "%s %d %g %g %g %g %g %g %g %g", key, code,
                        values[0], values[1], values[2], values[3], values[4], values[5], values[6], values[7]);
        if (count != 10 || code < 0 || code >= CODES)
          $fatal(1, "emmlox_model: %s: unreadable line: %s", path, line);
        centre_plain_hz[code] = values[0];
        centre_hz[code] = values[1];
        r_plain[code] = values[2];
        q_plain[code] = values[3];
        g_small[code] = values[4];
        divider[code] = values[5];
        tail2_a[code] = values[6];
        r_emitter[code] = values[7];
        read_codes = read_codes + 1;
      end else if (key == "drive") begin
        if (levels >= LEVELS_MAX) $fatal(1, "emmlox_model: %s: more than %0d drive lines", path, LEVELS_MAX);
        count = $sscanf(line, "%s %g %g %g %g %g", key, values[0], values[1], values[2], values[3], values[4]);
        if (count != 6 || values[1] <= 0.0 || values[3] <= 0.0)
          $fatal(1, "emmlox_model: %s: unreadable line: %s", path, line);
        if (levels > 0 && values[0] <= level_dbm[levels-1])
          $fatal(1, "emmlox_model: %s: drive levels must rise", path);
        level_dbm[levels] = values[0];
        i1_db[levels] = decibels(values[1]);
        i1_deg[levels] = values[2];
        i3_db[levels] = decibels(values[3]);
        i3_deg[levels] = values[4];
        levels = levels + 1;
      end else if (key == "loaded") begin
        if (loads >= LEVELS_MAX) $fatal(1, "emmlox_model: %s: more than %0d loaded lines", path, LEVELS_MAX);
        count = $sscanf(line, "%s %d %g %g %g %g", key, code, values[0], values[1], values[2], values[3]);
        if (count != 6 || code < 0 || code >= CODES || values[1] <= 0.0 || values[3] <= 0.0)
          $fatal(1, "emmlox_model: %s: unreadable line: %s", path, line);
        if (loads > 0 && (values[1] <= load_swing[loads-1] || code != load_code[0]))
          $fatal(1, "emmlox_model: %s: loaded lines must share one code and rise in swing", path);
        load_code[loads] = code;
        load_swing[loads] = values[1];
        load_g[loads] = values[2];
        load_centre_hz[loads] = values[3];
        loads = loads + 1;
      end else if (key == "fundamental") begin
        if (points >= POINTS_MAX) $fatal(1, "emmlox_model: %s: more than %0d fundamental lines", path, POINTS_MAX);
        count = $sscanf(line, "%s %g %g %g %g %g %g %g %g %g", key, values[0],
                        values[1], values[2], values[3], values[4], values[5], values[6], values[7], values[8]);
        if (count != 10) $fatal(1, "emmlox_model: %s: unreadable line: %s", path, line);
        for (int code = 0; code < CODES; code++) z1_ohm[points*CODES + code] = values[code + 1];
        if (points > 0 && values[0] <= point_hz[points-1])
          $fatal(1, "emmlox_model: %s: fundamental frequencies must rise", path);
        point_hz[points] = values[0];
        points = points + 1;
      end else begin
        $fatal(1, "emmlox_model: %s: unknown line: %s", path, line);
      end
    end
    $fclose(fd);
    if (read_codes != CODES || levels < 2 || loads < 1 || points < 2 || thermal_v <= 0.0)
      $fatal(1, "emmlox_model: %s: needs 8 code lines, 2 drive lines, a loaded line, 2 fundamental lines and the thermal voltage", path);
  endtask

  // Differential current of the degenerated gm2 pair at one base voltage
  // The pair has four Nx = 1 per side, so each side carries r_emitter/4.
  function automatic real pair_current(input int code, input real base_v);
    real low, high, middle, error_v, tail, r_side;
    tail = tail2_a[code];
    r_side = r_emitter[code]/4.0;
    low = -1.0;
    high = 1.0;
    for (int step = 0; step < 40; step++) begin
      middle = 0.5*(low + high);
      error_v = thermal_v*$ln((1.0 + middle)/(1.0 - middle)) + r_side*tail*middle - base_v;
      if (error_v > 0.0) high = middle;
      else low = middle;
    end
    return tail*0.5*(low + high);
  endfunction

  function automatic real swing_at(input int index);
    return SWING_MIN*((SWING_MAX/SWING_MIN)**(real'(index)/real'(SWINGS - 1)));
  endfunction

  // Tabulate gm2's describing function over the tank swing
  // Its large-signal transconductance at the base amplitude over the small-signal one.
  task automatic tabulate_compression();
    real base, fundamental, theta, small_signal;
    for (int code = 0; code < CODES; code++) begin
      small_signal = 1.0/(2.0*thermal_v/tail2_a[code] + r_emitter[code]/4.0);
      for (int index = 0; index < SWINGS; index++) begin
        base = divider[code]*swing_at(index);
        fundamental = 0.0;
        for (int sample = 0; sample < QUARTER_SAMPLES; sample++) begin
          theta = (real'(sample) + 0.5)*(PI/2.0)/real'(QUARTER_SAMPLES);
          fundamental = fundamental + pair_current(code, base*$cos(theta))*$cos(theta);
        end
        fundamental = fundamental*2.0/real'(QUARTER_SAMPLES);
        compression[index*CODES + code] = fundamental/base/small_signal;
      end
    end
  endtask

  // Describing function of one code's pair at a tank swing
  function automatic real compression_at(input int code, input real swing);
    real position, fraction;
    int index;
    if (swing <= SWING_MIN) return 1.0;
    position = $ln(swing/SWING_MIN)/$ln(SWING_MAX/SWING_MIN)*real'(SWINGS - 1);
    // past the table the pair is a limiter, so its gain falls as 1/swing
    if (position >= real'(SWINGS - 1)) return compression[(SWINGS - 1)*CODES + code]*SWING_MAX/swing;
    index = int'($floor(position));
    fraction = position - real'(index);
    return compression[index*CODES + code]*(1.0 - fraction) + compression[(index + 1)*CODES + code]*fraction;
  endfunction

  // Loaded-point quantity at a swing, straight between the points
  // The capacitance change runs from zero at zero swing and keeps the last
  // segment's slope past the last point. The compressing share holds its end
  // values outside the points.
  function automatic real between_loads(input real swing, input bit capacitance);
    real x0, x1, y0, y1;
    int index;
    index = 0;
    while (index < loads - 1 && swing > load_swing[index]) index++;
    x1 = load_swing[index];
    y1 = capacitance ? load_dcap[index] : load_scale[index];
    if (index == 0) begin
      x0 = 0.0;
      y0 = capacitance ? 0.0 : y1;
    end else begin
      x0 = load_swing[index - 1];
      y0 = capacitance ? load_dcap[index - 1] : load_scale[index - 1];
    end
    if (!capacitance && swing >= x1) return y1;
    return y0 + (y1 - y0)*(swing - x0)/(x1 - x0);
  endfunction

  // gm2 R at the tank swing
  // The measured pair compresses less than the describing function with a
  // constant tail says, so the function is read at the compressing share of
  // the swing that the loaded points give.
  function automatic real loop_gain(input int code, input bit enhanced, input real swing);
    if (!enhanced) return 0.0;
    return g_small[code]*compression_at(code, swing*between_loads(swing, 1'b0));
  endfunction

  // Tank capacitance of one code, C = Q_t/(w0 R_p)
  function automatic real tank_capacitance(input int code);
    return q_plain[code]/(2.0*PI*centre_plain_hz[code]*r_plain[code]);
  endfunction

  // Parallel resonance of one code with gm2 R = g at the tank swing
  // R_eff = R_p/(1 - g) and Q_eff = Q_t/(1 - g) about the code's centre,
  // which moves with the swing as f_c = f_0/sqrt(1 + dC/C).
  function automatic real tank_detuning(input int code, input bit enhanced, input real frequency, input real swing);
    real centre;
    centre = enhanced ? centre_hz[code] : centre_plain_hz[code];
    centre = centre/$sqrt(1.0 + between_loads(swing, 1'b1)/tank_capacitance(code));
    return frequency/centre - centre/frequency;
  endfunction

  function automatic real tank_magnitude(input int code, input bit enhanced, input real frequency, input real swing, input real g);
    real q_eff, r_eff, detuning;
    q_eff = q_plain[code]/(1.0 - g);
    r_eff = r_plain[code]/(1.0 - g);
    detuning = tank_detuning(code, enhanced, frequency, swing);
    return magnitude(r_eff)/$sqrt(1.0 + (q_eff*detuning)**2);
  endfunction

  function automatic real tank_phase(input int code, input bit enhanced, input real frequency, input real swing, input real g);
    real q_eff;
    q_eff = q_plain[code]/(1.0 - g);
    return -$atan(q_eff*tank_detuning(code, enhanced, frequency, swing))*180.0/PI;
  endfunction

  // Read the loaded points into each code's terms
  // At each point the describing function of the loaded code is inverted
  // for the swing at which it gives the measured gm2 R, and the centre's move
  // is taken as a change of tank capacitance, which every code shares.
  task automatic calibrate_loads();
    real target, low, high, middle;
    int code;
    for (int point = 0; point < loads; point++) begin
      code = load_code[point];
      target = load_g[point]/g_small[code];
      if (target >= 1.0) begin
        load_scale[point] = 0.0;
      end else begin
        low = SWING_MIN;
        high = SWING_MAX;
        for (int step = 0; step < 60; step++) begin
          middle = $sqrt(low*high);
          if (compression_at(code, middle) > target) low = middle;
          else high = middle;
        end
        load_scale[point] = $sqrt(low*high)/load_swing[point];
      end
      load_dcap[point] = tank_capacitance(code)*((centre_hz[code]/load_centre_hz[point])**2 - 1.0);
    end
  endtask

  // Switched pair current at the drive level, interpolated in dB
  function automatic real drive_db(input real level, input bit third);
    int index;
    real fraction;
    index = 0;
    while (index < levels - 2 && level > level_dbm[index + 1]) index++;
    fraction = (level - level_dbm[index])/(level_dbm[index + 1] - level_dbm[index]);
    if (third) return i3_db[index] + fraction*(i3_db[index + 1] - i3_db[index]);
    return i1_db[index] + fraction*(i1_db[index + 1] - i1_db[index]);
  endfunction

  function automatic real drive_phase(input real level);
    int index;
    real fraction;
    index = 0;
    while (index < levels - 2 && level > level_dbm[index + 1]) index++;
    fraction = (level - level_dbm[index])/(level_dbm[index + 1] - level_dbm[index]);
    return i3_deg[index] + fraction*wrap180(i3_deg[index + 1] - i3_deg[index]);
  endfunction

  // Impedance at the fundamental, interpolated in frequency
  function automatic real trap_residue(input int code, input real frequency);
    int index;
    real fraction;
    if (frequency <= point_hz[0]) return z1_ohm[code];
    if (frequency >= point_hz[points - 1]) return z1_ohm[(points - 1)*CODES + code];
    index = 0;
    while (point_hz[index + 1] < frequency) index++;
    fraction = (frequency - point_hz[index])/(point_hz[index + 1] - point_hz[index]);
    return z1_ohm[index*CODES + code]*(1.0 - fraction) + z1_ohm[(index + 1)*CODES + code]*fraction;
  endfunction

  // Solve the 3f swing as a fixed point of the compressed gm2
  // a3 = I3 |Z(a3)|, where the swing sets both g and the centre. The right
  // side can rise with the swing where the centre moves towards f, but far
  // more slowly than the left side, so bisection between zero and a swing
  // past the crossing finds it. Uniqueness is not proven. A code with g >= 1
  // is searched above the swing where gm2 R falls to 1.
  function automatic real solve_swing(input int code, input bit enhanced, input real frequency, input real current);
    real low, high, middle;
    low = 0.0;
    if (enhanced && g_small[code] >= 1.0) begin
      high = SWING_MAX;
      for (int step = 0; step < 50; step++) begin
        middle = 0.5*(low + high);
        if (loop_gain(code, 1'b1, middle) >= 1.0) low = middle;
        else high = middle;
      end
      low = high;
    end
    high = low + current*r_plain[code];
    for (int step = 0; step < 60 && high - current*tank_magnitude(code, enhanced, frequency, high, loop_gain(code, enhanced, high)) < 0.0; step++)
      high = 2.0*high;
    for (int step = 0; step < 50; step++) begin
      middle = 0.5*(low + high);
      if (middle - current*tank_magnitude(code, enhanced, frequency, middle, loop_gain(code, enhanced, middle)) < 0.0) low = middle;
      else high = middle;
    end
    return 0.5*(low + high);
  endfunction

  // Form the targets of the present inputs
  task automatic update_targets();
    real frequency, current3, current1, swing, g;
    int code;
    code = int'(band);
    frequency = 3.0*fin_hz;
    if (!en || fin_hz <= 0.0) begin
      g = 0.0;
      target_a3 = 0.0;
      target_a1 = 0.0;
      target_ph3 = 0.0;
      regen = 1'b0;
      tau_s = q_plain[code]/(PI*centre_plain_hz[code]);
    end else begin
      current3 = 10.0**(drive_db(pin_dbm, 1'b1)/20.0);
      current1 = 10.0**(drive_db(pin_dbm, 1'b0)/20.0);
      swing = solve_swing(code, qe_en, frequency, current3);
      g = loop_gain(code, qe_en, swing);
      target_a3 = swing;
      target_ph3 = wrap180(3.0*phase_deg + drive_phase(pin_dbm) + tank_phase(code, qe_en, frequency, swing, g));
      target_a1 = current1*trap_residue(code, fin_hz);
      regen = qe_en && g_small[code] >= 1.0;
      // A regenerating code can settle with g just under 1, so its Q_eff in
      // force is held at 100 Q_t to keep the settling steps within the time range.
      tau_s = q_plain[code]/(1.0 - (g < REGEN_MARGIN ? g : REGEN_MARGIN))/(PI*frequency);
    end
    revision = revision + 1;
  endtask

  initial begin
    string path;
    path = PARAMS;
    if ($value$plusargs("PARAMS=%s", path)) $display("emmlox_model: parameters from %s", path);
    read_params(path);
    tabulate_compression();
    calibrate_loads();
    value_a3 = 0.0;
    value_ph3 = 0.0;
    value_a1 = 0.0;
    loaded = 1;
    update_targets();
  end

  always @(fin_hz, pin_dbm, phase_deg, band, en, qe_en)
    if (loaded) update_targets();

  // Move the outputs towards the targets in steps of tau/8
  initial begin : settle
    int seen;
    real factor;
    seen = 0;
    factor = 1.0 - $exp(-1.0/8.0);
    wait (loaded);
    forever begin
      if (magnitude(target_a3 - value_a3) <= TOLERANCE*magnitude(target_a3) + 1e-12
          && magnitude(target_a1 - value_a1) <= TOLERANCE*magnitude(target_a1) + 1e-12
          && magnitude(wrap180(target_ph3 - value_ph3)) <= TOLERANCE*180.0) begin
        value_a3 = target_a3;
        value_a1 = target_a1;
        value_ph3 = target_ph3;
        seen = revision;
        wait (revision != seen);
      end else begin
        #(tau_s*1e12/8.0);
        value_a3 = value_a3 + factor*(target_a3 - value_a3);
        value_a1 = value_a1 + factor*(target_a1 - value_a1);
        value_ph3 = wrap180(value_ph3 + factor*wrap180(target_ph3 - value_ph3));
      end
    end
  end

  // Q lags I by 90 deg at f, so it leads I by 90 deg at 3f
  always @* begin
    a3_i = value_a3;
    a3_q = value_a3;
    a1_i = value_a1;
    a1_q = value_a1;
    ph3_i = value_ph3;
    ph3_q = wrap180(value_ph3 + 90.0);
  end

endmodule
