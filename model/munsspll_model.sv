// ----------------------------------------------------------------------------
// munsspll_model.sv   real-number model of the analog top
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module munsspll_model (
  input  logic [3:0] band,
  input  logic       band_slow,
  input  logic       fll_en,
  input  logic       ss_en,
  input  logic       dll_en,
  input  logic       vctrl_preset,
  input  logic       dll_preset,
  input  logic       div_reset,
  output logic       fb,
  output logic       fll_active,
  output logic       phase_far,
  output logic       comp_hi,
  output logic       comp_lo,
  output logic       dll_eor,
  output logic       clk_ctrl
);

  // ==========================================================================
  // Constants
  // ==========================================================================
  localparam real PI = 3.14159265358979323846;

  // Sub-steps a reference cycle, besides the two edges of pump A's pulse
  localparam integer SUBSTEPS = 16;

  // dll_eor changes this long after the ref edge, so the logic samples the
  // previous value on that clk_ctrl edge, as it would on silicon.
  localparam real LATCH_DELAY = 100e-12;

  // fb toggles every 16 oscillator cycles (cml_div16, then cmos_div2)
  localparam integer FB_HALF = 16;

  // The divider hold keeps the CML divider running, and the CMOS divider
  // starts on its output's next rising edge, which comes every 16 oscillator
  // cycles at a phase that is a multiple of 16.
  localparam integer CML_PERIOD = 16;

  // Values the parameter file does not hold, from cells/dll_delay.sch
  localparam real DLL_LOW  = 0.25;    // end-of-range detector, low trip
  localparam real DLL_HIGH = 0.95;    // end-of-range detector, high trip

  // Time step of the model's schedule, in seconds
  localparam real TICK = 1e-15;

  // ==========================================================================
  // Parameter file
  // ==========================================================================
  localparam integer NAMES = 179;

  string  names [0:NAMES-1];
  real    values[0:NAMES-1];
  bit     seen  [0:NAMES-1];
  integer name_count;

  // parameters in their own names
  real temp_c, vdd, ref_period, ratio, osc_v_lo, osc_v_hi, osc_band_8g;
  real osc_f_lo[0:15], osc_f_hi[0:15];
  real osc_curve_v[0:8], osc_curve_f[0:8], osc_curve_swing[0:8];
  real osc_tc, osc_gain_cold, osc_gain_hot, osc_swing_cold, osc_swing_hot;
  real pd_gain_45, pd_gain_50, pd_gain_55, pd_swing, pd_offset;
  real pd_curve_phase[0:9], pd_curve_out[0:9];
  real pulse_a_start, pulse_a_width;
  real lf_r1, lf_c1, lf_c2, lf_r3, lf_c3;
  real fll_current, fll_dead_zone, fll_flag_late, fll_flag_early, phase_far_limit, pfd_min_pulse;
  real fb_release_delay;
  real comp_hi_limit, comp_lo_limit, comp_delay, dll_slope, bias_current;
  real slow_up_t[0:15], slow_up_frac[0:15], slow_down_t[0:15], slow_down_frac[0:15];

  function automatic void add_name(string name);
    names[name_count] = name;
    seen[name_count]  = 0;
    name_count++;
  endfunction

  function automatic void add_indexed(string stem, integer count);
    for (int i = 0; i < count; i++) add_name($sformatf("%s_%0d", stem, i));
  endfunction

  function automatic void list_names();
    name_count = 0;
    add_name("temp_c");      add_name("vdd");         add_name("ref_period");
    add_name("ratio");       add_name("osc_v_lo");    add_name("osc_v_hi");
    add_indexed("osc_f_lo", 16);
    add_indexed("osc_f_hi", 16);
    add_name("osc_band_8g");
    add_indexed("osc_curve_v", 9);
    add_indexed("osc_curve_f", 9);
    add_indexed("osc_curve_swing", 9);
    add_name("osc_tc");
    add_name("osc_gain_cold");  add_name("osc_gain_hot");
    add_name("osc_swing_cold"); add_name("osc_swing_hot");
    add_name("pd_gain_45");  add_name("pd_gain_50");  add_name("pd_gain_55");
    add_name("pd_swing");    add_name("pd_offset");
    add_indexed("pd_curve_phase", 10);
    add_indexed("pd_curve_out", 10);
    add_name("pulse_a_start"); add_name("pulse_a_width");
    add_name("lf_r1"); add_name("lf_c1"); add_name("lf_c2"); add_name("lf_r3"); add_name("lf_c3");
    add_name("fll_current"); add_name("fll_dead_zone");
    add_name("fll_flag_late"); add_name("fll_flag_early"); add_name("phase_far");
    add_name("pfd_min_pulse"); add_name("fb_release_delay");
    add_name("comp_hi");     add_name("comp_lo");     add_name("comp_delay");
    add_name("dll_slope");
    add_indexed("slow_up_t", 16);
    add_indexed("slow_up_frac", 16);
    add_indexed("slow_down_t", 16);
    add_indexed("slow_down_frac", 16);
    add_name("bias_current");
    if (name_count != NAMES) $fatal(1, "model lists %0d names, expected %0d", name_count, NAMES);
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_name_char(byte c);
    return (c >= "a" && c <= "z") || (c >= "A" && c <= "Z") || is_digit(c) || c == "_";
  endfunction

  // [+-] digits [. digits] [e [+-] digits], at least one mantissa digit
  function automatic bit is_number(string text);
    int i = 0, n = text.len(), digits = 0;
    if (n == 0) return 0;
    if (text[i] == "+" || text[i] == "-") i++;
    while (i < n && is_digit(text[i])) begin i++; digits++; end
    if (i < n && text[i] == ".") begin
      i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (text[i] == "e" || text[i] == "E")) begin
      int exponent = 0;
      i++;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      while (i < n && is_digit(text[i])) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == n;
  endfunction

  function automatic string trim(string text);
    int first = 0, last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  function automatic void parse_line(string file, int number, string raw);
    string line, name, text;
    int equals, index;
    if (raw.len() > 0 && raw[0] == "#") return;
    line = trim(raw);
    if (line.len() == 0) return;

    equals = -1;
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "=" && equals < 0) equals = i;
    if (equals <= 0 || equals == line.len() - 1)
      $fatal(1, "%s:%0d: expected 'name = number': %s", file, number, line);
    name = trim(line.substr(0, equals - 1));
    text = trim(line.substr(equals + 1, line.len() - 1));

    for (int i = 0; i < name.len(); i++)
      if (!is_name_char(name[i])) $fatal(1, "%s:%0d: bad name '%s'", file, number, name);
    if (!is_number(text))
      $fatal(1, "%s:%0d: '%s' is not a number", file, number, text);

    index = -1;
    for (int i = 0; i < NAMES; i++) if (names[i] == name) index = i;
    if (index < 0) $fatal(1, "%s:%0d: unknown name '%s'", file, number, name);
    if (seen[index]) $fatal(1, "%s:%0d: '%s' given twice", file, number, name);
    values[index] = text.atoreal();
    seen[index]   = 1;
  endfunction

  function automatic real value(string name);
    for (int i = 0; i < NAMES; i++) if (names[i] == name) return values[i];
    $fatal(1, "model asks for unlisted name '%s'", name);
    return 0.0;
  endfunction

  function automatic real indexed(string stem, int i);
    return value($sformatf("%s_%0d", stem, i));
  endfunction

  task automatic read_parameters();
    string file, raw;
    integer handle, number;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "no +params=FILE given");
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "cannot open parameter file %s", file);

    list_names();
    number = 0;
    while ($fgets(raw, handle) != 0) begin
      number++;
      parse_line(file, number, raw);
    end
    $fclose(handle);
    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "%s: missing '%s'", file, names[i]);

    temp_c        = value("temp_c");
    vdd           = value("vdd");
    ref_period    = value("ref_period");
    ratio         = value("ratio");
    osc_v_lo      = value("osc_v_lo");
    osc_v_hi      = value("osc_v_hi");
    osc_band_8g   = value("osc_band_8g");
    for (int i = 0; i < 16; i++) begin
      osc_f_lo[i]       = indexed("osc_f_lo", i);
      osc_f_hi[i]       = indexed("osc_f_hi", i);
      slow_up_t[i]      = indexed("slow_up_t", i);
      slow_up_frac[i]   = indexed("slow_up_frac", i);
      slow_down_t[i]    = indexed("slow_down_t", i);
      slow_down_frac[i] = indexed("slow_down_frac", i);
    end
    for (int i = 0; i < 9; i++) begin
      osc_curve_v[i]     = indexed("osc_curve_v", i);
      osc_curve_f[i]     = indexed("osc_curve_f", i);
      osc_curve_swing[i] = indexed("osc_curve_swing", i);
    end
    osc_tc          = value("osc_tc");
    osc_gain_cold   = value("osc_gain_cold");
    osc_gain_hot    = value("osc_gain_hot");
    osc_swing_cold  = value("osc_swing_cold");
    osc_swing_hot   = value("osc_swing_hot");
    pd_gain_45      = value("pd_gain_45");
    pd_gain_50      = value("pd_gain_50");
    pd_gain_55      = value("pd_gain_55");
    pd_swing        = value("pd_swing");
    pd_offset       = value("pd_offset");
    for (int i = 0; i < 10; i++) begin
      pd_curve_phase[i] = indexed("pd_curve_phase", i);
      pd_curve_out[i]   = indexed("pd_curve_out", i);
    end
    pulse_a_start   = value("pulse_a_start");
    pulse_a_width   = value("pulse_a_width");
    lf_r1           = value("lf_r1");
    lf_c1           = value("lf_c1");
    lf_c2           = value("lf_c2");
    lf_r3           = value("lf_r3");
    lf_c3           = value("lf_c3");
    fll_current     = value("fll_current");
    fll_dead_zone   = value("fll_dead_zone");
    fll_flag_late   = value("fll_flag_late");
    fll_flag_early  = value("fll_flag_early");
    phase_far_limit = value("phase_far");
    pfd_min_pulse   = value("pfd_min_pulse");
    fb_release_delay = value("fb_release_delay");
    comp_hi_limit   = value("comp_hi");
    comp_lo_limit   = value("comp_lo");
    comp_delay      = value("comp_delay");
    dll_slope       = value("dll_slope");
    bias_current    = value("bias_current");
    check_parameters(file);
  endtask

  // values the equations below cannot use
  function automatic void check_parameters(string file);
    int band_8g = $rtoi(osc_band_8g);
    if (ratio != 2 * FB_HALF)
      $fatal(1, "%s: ratio %g, the dividers give %0d", file, ratio, 2 * FB_HALF);
    if (band_8g < 0 || band_8g > 15 || band_8g != osc_band_8g)
      $fatal(1, "%s: osc_band_8g %g is not a band", file, osc_band_8g);
    if (ref_period <= 0 || vdd <= 0 || pd_swing <= 0 || pulse_a_width <= 0 || comp_delay <= 0)
      $fatal(1, "%s: ref_period, vdd, pd_swing, pulse_a_width and comp_delay must be positive", file);
    if (lf_r1 <= 0 || lf_c1 <= 0 || lf_c2 <= 0 || lf_r3 <= 0 || lf_c3 <= 0)
      $fatal(1, "%s: loop filter values must be positive", file);
    if (pulse_a_start < 0 || pulse_a_start + pulse_a_width >= ref_period)
      $fatal(1, "%s: pump A's pulse must lie inside the reference period", file);
    if (!(osc_v_lo < osc_curve_v[0] && osc_curve_v[8] < osc_v_hi))
      $fatal(1, "%s: the nine-point curve must lie inside osc_v_lo to osc_v_hi", file);
    for (int i = 1; i < 9; i++)
      if (osc_curve_v[i] <= osc_curve_v[i-1])
        $fatal(1, "%s: osc_curve_v must rise", file);
    for (int i = 1; i < 16; i++)
      if (slow_up_t[i] <= slow_up_t[i-1] || slow_down_t[i] <= slow_down_t[i-1])
        $fatal(1, "%s: slow step times must rise", file);
    if (pd_curve_phase[0] > -PI + 1e-6 || pd_curve_phase[9] < PI - 1e-6)
      $fatal(1, "%s: pd_curve_phase must run from -pi to pi", file);
    for (int i = 1; i < 10; i++)
      if (pd_curve_phase[i] <= pd_curve_phase[i-1])
        $fatal(1, "%s: pd_curve_phase must rise", file);
    if (fb_release_delay <= -ref_period / 2 || fb_release_delay >= ref_period / 2)
      $fatal(1, "%s: fb_release_delay must lie within half a reference period", file);
    if (osc_f_hi[band_8g] == osc_f_lo[band_8g])
      $fatal(1, "%s: band %0d has no tuning range", file, band_8g);
  endfunction

  // ==========================================================================
  // Oscillator
  // ==========================================================================
  // The nine-point curve of osc_band_8g, closed by that band's ends, is
  // normalised to 0 at osc_v_lo and 1 at osc_v_hi. Every band takes that
  // shape between its own ends. Temperature moves the whole curve by osc_tc
  // and scales the gain about the 8.0 GHz point by the cold and hot gains:
  //
  //   f(band, v, T) = f_lo + (f_hi - f_lo) * (s_8g + g(T) * (shape(v) - s_8g))
  //                   + osc_tc * (T - temp_c)
  //   g(T)          = gain(T) / gain(temp_c), gain a line through -40 and 125 C
  //   swing(v, T)   = curve swing(v) * swing(T) / swing(temp_c), likewise
  real shape_v[0:10], shape_s[0:10], shape_swing[0:10];
  real v_8g, s_8g;

  function real interpolate(input real x, input real x0, input real x1, input real y0, input real y1);
    interpolate = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // straight line through -40 and 125 C, relative to temp_c
  function real temperature_scale(input real t, input real cold, input real hot);
    temperature_scale = interpolate(t, -40.0, 125.0, cold, hot) / interpolate(temp_c, -40.0, 125.0, cold, hot);
  endfunction

  function integer shape_segment(input real v);
    shape_segment = 0;
    while (shape_segment < 9 && v > shape_v[shape_segment+1]) shape_segment = shape_segment + 1;
  endfunction

  // band ends at a real band position, low end or high end
  function real band_end(input real position, input bit high);
    integer b;
    b = position >= 15.0 ? 14 : $rtoi(position);
    if (high) band_end = interpolate(position, b, b + 1, osc_f_hi[b], osc_f_hi[b+1]);
    else      band_end = interpolate(position, b, b + 1, osc_f_lo[b], osc_f_lo[b+1]);
  endfunction

  // f(band, v, T)
  function real osc_frequency(input real position, input real v, input real t);
    integer i;
    real low;
    i   = shape_segment(v);
    low = band_end(position, 0);
    osc_frequency = low + (band_end(position, 1) - low)
                  * (s_8g + temperature_scale(t, osc_gain_cold, osc_gain_hot)
                            * (interpolate(v, shape_v[i], shape_v[i+1], shape_s[i], shape_s[i+1]) - s_8g))
                  + osc_tc * (t - temp_c);
  endfunction

  // df/dv
  function real osc_gain(input real position, input real v, input real t);
    integer i;
    i = shape_segment(v);
    osc_gain = (band_end(position, 1) - band_end(position, 0))
             * temperature_scale(t, osc_gain_cold, osc_gain_hot)
             * (shape_s[i+1] - shape_s[i]) / (shape_v[i+1] - shape_v[i]);
  endfunction

  // tank swing, held flat outside the nine points
  function real osc_swing(input real v, input real t);
    integer i;
    i = shape_segment(v);
    if (v <= shape_v[1])      osc_swing = shape_swing[1];
    else if (v >= shape_v[9]) osc_swing = shape_swing[9];
    else osc_swing = interpolate(v, shape_v[i], shape_v[i+1], shape_swing[i], shape_swing[i+1]);
    osc_swing = osc_swing * temperature_scale(t, osc_swing_cold, osc_swing_hot);
  endfunction

  function automatic void build_shape();
    int b;
    real f_lo, f_hi, target;
    b    = $rtoi(osc_band_8g);
    f_lo = osc_f_lo[b];
    f_hi = osc_f_hi[b];
    shape_v[0]  = osc_v_lo;
    shape_s[0]  = 0.0;
    shape_v[10] = osc_v_hi;
    shape_s[10] = 1.0;
    for (int i = 0; i < 9; i++) begin
      shape_v[i+1]     = osc_curve_v[i];
      shape_s[i+1]     = (osc_curve_f[i] - f_lo) / (f_hi - f_lo);
      shape_swing[i+1] = osc_curve_swing[i];
    end
    shape_swing[0]  = osc_curve_swing[0];
    shape_swing[10] = osc_curve_swing[8];

    // 8.0 GHz point of osc_band_8g at temp_c
    target = ratio / ref_period;
    s_8g = (target - f_lo) / (f_hi - f_lo);
    v_8g = -1.0;
    for (int i = 0; i < 10; i++)
      if (v_8g < 0 && (shape_s[i] - s_8g) * (shape_s[i+1] - s_8g) <= 0 && shape_s[i] != shape_s[i+1])
        v_8g = interpolate(s_8g, shape_s[i], shape_s[i+1], shape_v[i], shape_v[i+1]);
    if (v_8g < 0) $fatal(1, "band %0d does not reach %g Hz", b, target);
  endfunction

  // ==========================================================================
  // Band changes
  // ==========================================================================
  // The band position is a real code. A fast change jumps to the new code.
  // A slow change moves from where it started along the measured share of
  // the step (slow_up_* for a rising code, slow_down_* otherwise).
  real band_position, band_from, band_to, band_since;
  bit  band_moving, band_up;
  int  band_code;

  function real slow_share(input real elapsed, input bit up);
    integer i;
    slow_share = 1.0;
    if (up) begin
      if (elapsed <= slow_up_t[0]) slow_share = elapsed > 0 ? slow_up_frac[0] * elapsed / slow_up_t[0] : 0.0;
      else
        for (i = 15; i > 0; i = i - 1)
          if (elapsed <= slow_up_t[i])
            slow_share = interpolate(elapsed, slow_up_t[i-1], slow_up_t[i], slow_up_frac[i-1], slow_up_frac[i]);
    end else begin
      if (elapsed <= slow_down_t[0]) slow_share = elapsed > 0 ? slow_down_frac[0] * elapsed / slow_down_t[0] : 0.0;
      else
        for (i = 15; i > 0; i = i - 1)
          if (elapsed <= slow_down_t[i])
            slow_share = interpolate(elapsed, slow_down_t[i-1], slow_down_t[i], slow_down_frac[i-1], slow_down_frac[i]);
    end
  endfunction

  task update_band(input real now);
    if (band !== 4'bx && band != band_code) begin
      band_code = band;
      if (band_slow === 1'b1) begin
        band_from   = band_position;
        band_to     = band_code;
        band_up     = band_to > band_from;
        band_since  = now;
        band_moving = 1;
      end else begin
        band_position = band_code;
        band_moving   = 0;
      end
    end
    if (band_moving) begin
      if (now - band_since >= (band_up ? slow_up_t[15] : slow_down_t[15])) begin
        band_position = band_to;
        band_moving   = 0;
      end else
        band_position = band_from + (band_to - band_from) * slow_share(now - band_since, band_up);
    end
  endtask

  // ==========================================================================
  // Loop filter
  // ==========================================================================
  // State (v_c1, vcp, vctrl), driven by the pump current i into vcp:
  //
  //   C1 dv_c1/dt  = (vcp - v_c1) / R1
  //   C2 dvcp/dt   = i - (vcp - v_c1) / R1 - (vcp - vctrl) / R3
  //   C3 dvctrl/dt = (vcp - vctrl) / R3
  //
  // A cycle is cut into SUBSTEPS equal segments and at pump A's two edges.
  // Each segment is stepped exactly for a constant current by exp(M h) of the
  // 5x5 system (state, integral of vctrl, i), and the integral of vctrl
  // gives the oscillator's phase. The products of the segments from the
  // cycle's start serve the cycles in which pump A alone drives the filter.
  localparam integer MAX_SEGMENTS = SUBSTEPS + 2;

  real v_c1, vcp, vctrl;
  int  segments;
  real segments_period;
  real segment_start[0:MAX_SEGMENTS-1], segment_length[0:MAX_SEGMENTS-1];
  bit  segment_pump [0:MAX_SEGMENTS-1];

  // one segment: state from state (p) and from i (g), integral of vctrl
  // from state (q) and from i (eta)
  real p00[0:MAX_SEGMENTS-1], p01[0:MAX_SEGMENTS-1], p02[0:MAX_SEGMENTS-1];
  real p10[0:MAX_SEGMENTS-1], p11[0:MAX_SEGMENTS-1], p12[0:MAX_SEGMENTS-1];
  real p20[0:MAX_SEGMENTS-1], p21[0:MAX_SEGMENTS-1], p22[0:MAX_SEGMENTS-1];
  real g0 [0:MAX_SEGMENTS-1], g1 [0:MAX_SEGMENTS-1], g2 [0:MAX_SEGMENTS-1];
  real q0 [0:MAX_SEGMENTS-1], q1 [0:MAX_SEGMENTS-1], q2 [0:MAX_SEGMENTS-1];
  real eta[0:MAX_SEGMENTS-1];

  // from the cycle's start to the end of each segment, pump A on in its pulse
  real cq0[0:MAX_SEGMENTS-1], cq1[0:MAX_SEGMENTS-1], cq2[0:MAX_SEGMENTS-1];
  real ce [0:MAX_SEGMENTS-1], cend[0:MAX_SEGMENTS-1];
  real c00, c01, c02, c10, c11, c12, c20, c21, c22, d0, d1, d2;

  real m[0:24], e[0:24], term[0:24], work[0:24];

  // e = exp(m h) by scaling, Taylor series and squaring
  function automatic void propagator(real h);
    real norm, scale, sum;
    int squarings;
    // the input column does not slow the series, so it stays out of the norm
    norm = 0.0;
    for (int i = 0; i < 20; i++) if (i % 5 < 4) norm += m[i] > 0 ? m[i] * h : -m[i] * h;
    squarings = 0;
    while (norm > 0.25) begin norm /= 2; squarings++; end
    scale = h / (2.0 ** squarings);
    for (int i = 0; i < 25; i++) begin
      e[i]    = i % 6 == 0 ? 1.0 : 0.0;
      term[i] = e[i];
    end
    for (int n = 1; n <= 16; n++) begin
      for (int r = 0; r < 5; r++)
        for (int c = 0; c < 5; c++) begin
          sum = 0.0;
          for (int k = 0; k < 5; k++) sum += term[r*5+k] * m[k*5+c];
          work[r*5+c] = sum * scale / n;
        end
      for (int i = 0; i < 25; i++) begin
        term[i] = work[i];
        e[i]   += term[i];
      end
    end
    for (int q = 0; q < squarings; q++) begin
      for (int r = 0; r < 5; r++)
        for (int c = 0; c < 5; c++) begin
          sum = 0.0;
          for (int k = 0; k < 5; k++) sum += e[r*5+k] * e[k*5+c];
          work[r*5+c] = sum;
        end
      for (int i = 0; i < 25; i++) e[i] = work[i];
    end
  endfunction

  function automatic void build_matrix();
    for (int i = 0; i < 25; i++) m[i] = 0.0;
    m[0*5+0] = -1.0 / (lf_r1 * lf_c1);
    m[0*5+1] =  1.0 / (lf_r1 * lf_c1);
    m[1*5+0] =  1.0 / (lf_r1 * lf_c2);
    m[1*5+1] = -1.0 / (lf_r1 * lf_c2) - 1.0 / (lf_r3 * lf_c2);
    m[1*5+2] =  1.0 / (lf_r3 * lf_c2);
    m[1*5+4] =  1.0 / lf_c2;
    m[2*5+1] =  1.0 / (lf_r3 * lf_c3);
    m[2*5+2] = -1.0 / (lf_r3 * lf_c3);
    m[3*5+2] =  1.0;
  endfunction

  function automatic void build_segments(real period);
    real edges[0:MAX_SEGMENTS];
    real pulse_end, t, n00, n01, n02, n10, n11, n12, n20, n21, n22, n0, n1, n2, on;
    int count;
    pulse_end = pulse_a_start + pulse_a_width;
    count = 1;
    edges[0] = 0.0;
    for (int k = 1; k <= SUBSTEPS; k++) begin
      t = period * k / SUBSTEPS;
      if (pulse_a_start > edges[count-1] + TICK && pulse_a_start < t - TICK) begin
        edges[count] = pulse_a_start;
        count++;
      end
      if (pulse_end > edges[count-1] + TICK && pulse_end < t - TICK) begin
        edges[count] = pulse_end;
        count++;
      end
      edges[count] = t;
      count++;
    end
    segments = count - 1;

    // each segment
    for (int s = 0; s < segments; s++) begin
      segment_start[s]  = edges[s];
      segment_length[s] = edges[s+1] - edges[s];
      segment_pump[s]   = edges[s] >= pulse_a_start - TICK && edges[s+1] <= pulse_end + TICK;
      propagator(segment_length[s]);
      p00[s] = e[0];  p01[s] = e[1];  p02[s] = e[2];  g0[s]  = e[4];
      p10[s] = e[5];  p11[s] = e[6];  p12[s] = e[7];  g1[s]  = e[9];
      p20[s] = e[10]; p21[s] = e[11]; p22[s] = e[12]; g2[s]  = e[14];
      q0[s]  = e[15]; q1[s]  = e[16]; q2[s]  = e[17]; eta[s] = e[19];
    end

    // products from the cycle's start
    c00 = 1; c01 = 0; c02 = 0; c10 = 0; c11 = 1; c12 = 0; c20 = 0; c21 = 0; c22 = 1;
    d0 = 0; d1 = 0; d2 = 0;
    for (int s = 0; s < segments; s++) begin
      on = segment_pump[s] ? 1.0 : 0.0;
      cq0[s] = (s ? cq0[s-1] : 0.0) + q0[s]*c00 + q1[s]*c10 + q2[s]*c20;
      cq1[s] = (s ? cq1[s-1] : 0.0) + q0[s]*c01 + q1[s]*c11 + q2[s]*c21;
      cq2[s] = (s ? cq2[s-1] : 0.0) + q0[s]*c02 + q1[s]*c12 + q2[s]*c22;
      ce[s]  = (s ? ce[s-1]  : 0.0) + q0[s]*d0  + q1[s]*d1  + q2[s]*d2 + eta[s]*on;
      cend[s] = edges[s+1];
      n00 = p00[s]*c00 + p01[s]*c10 + p02[s]*c20;
      n01 = p00[s]*c01 + p01[s]*c11 + p02[s]*c21;
      n02 = p00[s]*c02 + p01[s]*c12 + p02[s]*c22;
      n10 = p10[s]*c00 + p11[s]*c10 + p12[s]*c20;
      n11 = p10[s]*c01 + p11[s]*c11 + p12[s]*c21;
      n12 = p10[s]*c02 + p11[s]*c12 + p12[s]*c22;
      n20 = p20[s]*c00 + p21[s]*c10 + p22[s]*c20;
      n21 = p20[s]*c01 + p21[s]*c11 + p22[s]*c21;
      n22 = p20[s]*c02 + p21[s]*c12 + p22[s]*c22;
      n0  = p00[s]*d0 + p01[s]*d1 + p02[s]*d2 + g0[s]*on;
      n1  = p10[s]*d0 + p11[s]*d1 + p12[s]*d2 + g1[s]*on;
      n2  = p20[s]*d0 + p21[s]*d1 + p22[s]*d2 + g2[s]*on;
      c00 = n00; c01 = n01; c02 = n02;
      c10 = n10; c11 = n11; c12 = n12;
      c20 = n20; c21 = n21; c22 = n22;
      d0  = n0;  d1  = n1;  d2  = n2;
    end
    segments_period = period;
  endfunction

  // ==========================================================================
  // Bench controls
  // ==========================================================================
  // A testbench sets these by hierarchical reference or task call.
  //
  //   temperature          real, C       die temperature, starts at temp_c
  //   temperature_ramp()   task          linear ramp to a target over a time
  //   ref_duty             real          ref_in high time over its period
  //   ref_phase_step()     task          delays every later ref_in edge (s)
  //   osc_offset           real, Hz      added to the oscillator frequency
  //   fb_offset            real, s       fb rests this much late against the
  //                                      oscillator (negative: early)
  //   phase_kick()         task          adds oscillator cycles to the phase at
  //                                      the next reference edge (forced loss)
  //   dll_drift            real, V/s     slope of vdll while the SSDLL runs
  //   place_in_lock()      task          vctrl at 8.0 GHz on osc_band_8g and
  //                                      the phase on the sampler's stable point
  //
  // and reads these:
  //
  //   slips                integer       reference cycles with ss_en high in
  //                                      which the oscillator did not make
  //                                      exactly ratio cycles
  //   cycles               integer       reference rising edges so far
  //   phase_error          real, s       ref 50% point minus the nearest
  //                                      oscillator rising zero crossing
  //   cycle_count          integer       oscillator cycles of the last cycle
  //   frequency            real, Hz      oscillator frequency at the last edge
  //   vcp, vctrl, vdll     real, V       filter and SSDLL nodes
  real temperature;
  real ramp_from, ramp_to, ramp_start, ramp_time;
  bit  ramping;
  real ref_duty;
  real phase_step_pending;
  real osc_offset;
  real fb_offset;
  real kick_pending;
  real dll_drift;
  bit  lock_pending;

  task automatic temperature_ramp(input real target, input real duration);
    ramp_from  = temperature;
    ramp_to    = target;
    ramp_start = $realtime * 1e-12;
    ramp_time  = duration;
    ramping    = 1;
  endtask

  task automatic ref_phase_step(input real delay);
    phase_step_pending += delay;
  endtask

  task automatic phase_kick(input real osc_cycles);
    kick_pending += osc_cycles;
  endtask

  task automatic place_in_lock();
    v_c1          = v_8g;
    vcp           = v_8g;
    vctrl         = v_8g;
    temperature   = temp_c;
    band_code     = $rtoi(osc_band_8g);
    band_position = band_code;
    band_moving   = 0;
    lock_pending  = 1;
  endtask

  // ==========================================================================
  // PFD and FLL pump
  // ==========================================================================
  // Three-state PFD on the rising edges of ref_in (up) and fb (dn), times in
  // seconds. The error that the pump and both flags see is a state of up and
  // not dn, or dn and not up. The pump passes only its part beyond
  // fll_dead_zone, and the PFD runs on while fll_en is low. fll_active has its
  // own gate, which trips beyond fll_flag_late with fb late (up) and beyond
  // fll_flag_early with fb early (dn).
  bit  pfd_up, pfd_dn;
  real pfd_time;                // the PFD has been run up to here
  real pfd_reset_at;            // negative while no reset is pending
  int  only_sign;               // +1 up and not dn, -1 dn and not up
  real only_start;
  bit  flag_active, flag_far;
  real fll_charge;

  task pfd_hold(input real b, input bit pump_on);
    real from;
    if (only_sign != 0 && b > pfd_time) begin
      if (b - only_start > (only_sign > 0 ? fll_flag_late : fll_flag_early)) flag_active = 1;
      if (b - only_start > phase_far_limit) flag_far       = 1;
      from = only_start + fll_dead_zone;
      if (from < pfd_time) from = pfd_time;
      if (pump_on && b > from) fll_charge = fll_charge + only_sign * fll_current * (b - from);
    end
    pfd_time = b;
  endtask

  task pfd_state_changed(input real t);
    if (pfd_up && pfd_dn) begin
      only_sign = 0;
      if (pfd_reset_at < 0) pfd_reset_at = t + pfd_min_pulse;
    end else if (pfd_up || pfd_dn) begin
      only_sign  = pfd_up ? 1 : -1;
      only_start = t;
    end else
      only_sign = 0;
  endtask

  // runs the PFD on to t, through a pending reset
  task pfd_advance(input real t, input bit pump_on);
    if (pfd_reset_at >= 0 && pfd_reset_at <= t) begin
      pfd_hold(pfd_reset_at, pump_on);
      pfd_up       = 0;
      pfd_dn       = 0;
      pfd_reset_at = -1.0;
      pfd_state_changed(pfd_time);
    end
    pfd_hold(t, pump_on);
  endtask

  // a rising edge at t, of ref_in when up is set, else of fb
  task pfd_edge(input bit up, input real t, input bit pump_on);
    pfd_advance(t, pump_on);
    if (pfd_reset_at < 0) begin
      if (up && !pfd_up) begin
        pfd_up = 1;
        pfd_state_changed(t);
      end
      if (!up && !pfd_dn) begin
        pfd_dn = 1;
        pfd_state_changed(t);
      end
    end
  endtask

  // ==========================================================================
  // Reference cycle
  // ==========================================================================
  // The model steps once a reference cycle, just after the ref_in rising edge,
  // because every logic output changes only on clk_ctrl, which is that edge
  // halved. The cycle is integrated ahead and every output edge inside it is
  // scheduled at its own time.
  logic ref_in;
  real  phase;                  // oscillator phase in cycles, 0 on a rising zero crossing
  real  frequency, gain, swing;
  real  phase_error;
  int   slips, cycles, cycle_count;
  real  stable_index;           // nearest stable crossing at the last edge
  bit   counting;
  real  divider_next;           // next fb toggle, in half periods of fb
  real  divider_base;           // oscillator cycles added to every fb toggle
  bit   held, hold_seen;        // divider and PFD held, div_reset before this edge
  real  vdll;
  real  comp_node;

  real current_a, theta, offset_cycles, v0, f0, k0, index, integral_sum;
  real step_length, step_start, step_end, step_pump, x0, x1, x2, integral;
  real phase_start, phase_end, phase_low, phase_high, time_low, time_high;
  real threshold, edge_time, extra, node, limit;
  int  boundary;
  bit  ss, fll, preset, rising, comp_hi_next, comp_lo_next;

  // The flags are latched at the ref_in falling edge, as in fll_pump, half a
  // reference cycle away from the clk_ctrl edges that sample them.
  real latch_time;
  bit  latched;

  task pfd_to(input real t);
    if (!latched && t >= latch_time) begin
      pfd_advance(latch_time, fll);
      fll_active <= #(delay_to(latch_time)) flag_active;
      phase_far  <= #(delay_to(latch_time)) flag_far;
      flag_active    = 0;
      flag_far       = 0;
      latched        = 1;
    end
    pfd_advance(t, fll);
  endtask

  // pump A's measured transfer, linear between its points, at a tank phase
  // that lags the stable point by x (rad, -pi to pi)
  function real pd_curve(input real x);
    integer i;
    i = 0;
    while (i < 8 && x > pd_curve_phase[i+1]) i = i + 1;
    pd_curve = interpolate(x, pd_curve_phase[i], pd_curve_phase[i+1], pd_curve_out[i], pd_curve_out[i+1]);
  endfunction

  function real pd_gain(input real duty);
    if (duty < 0.50) pd_gain = interpolate(duty, 0.45, 0.50, pd_gain_45, pd_gain_50);
    else             pd_gain = interpolate(duty, 0.50, 0.55, pd_gain_50, pd_gain_55);
  endfunction

  function real clamp(input real v, input real low, input real high);
    clamp = v < low ? low : v > high ? high : v;
  endfunction

  // delay in timescale units from now to t (seconds)
  function real delay_to(input real t);
    delay_to = (t - $realtime * 1e-12) * 1e12;
    if (delay_to < 0) delay_to = 0.0;
  endfunction

`ifdef VERILATOR
  // A delayed non-blocking assignment holds one pending value in Verilator,
  // so the two fb edges of a cycle are scheduled in processes of their own.
  task automatic fb_at(input real delay, input logic value);
    fork
      #(delay) fb <= value;
    join_none
  endtask
`endif

  // an fb toggle at the crossing of threshold, found between two points
  task fb_toggle(input real t_low, input real t_high, input real p_low, input real p_high);
    if (threshold <= p_low || p_high == p_low) edge_time = t_low;
    else edge_time = t_low + (t_high - t_low) * (threshold - p_low) / (p_high - p_low);
    rising = divider_next == 2.0 * $floor(divider_next / 2.0);
`ifdef VERILATOR
    fb_at(delay_to(edge_time), rising);
`else
    fb <= #(delay_to(edge_time)) rising;
`endif
    if (rising) begin
      pfd_to(edge_time);
      pfd_edge(1'b0, edge_time, fll);
    end
    divider_next = divider_next + 1.0;
    threshold    = divider_next * FB_HALF + offset_cycles + divider_base;
  endtask

  // phase at the end of segment boundary, pump A alone
  task boundary_phase();
    time_high  = cend[boundary];
    phase_high = phase_start + f0 * time_high
               + k0 * (cq0[boundary]*x0 + cq1[boundary]*x1 + cq2[boundary]*x2 + ce[boundary]*current_a
                       - v0 * time_high);
  endtask

  // phase at the start of segment boundary, moved down until below threshold
  task bracket_low();
    while (1) begin
      if (boundary == 0) begin
        time_low  = 0.0;
        phase_low = phase_start;
        return;
      end
      boundary = boundary - 1;
      boundary_phase();
      boundary = boundary + 1;
      time_low  = time_high;
      phase_low = phase_high;
      if (phase_low < threshold) return;
      boundary = boundary - 1;
    end
  endtask

  // one reference cycle from its rising edge (seconds) over period
  task run_cycle(input real rise, input real period);
    ss     = ss_en === 1'b1;
    fll    = fll_en === 1'b1;
    preset = vctrl_preset === 1'b1;

    // temperature and band
    if (ramping) begin
      if (rise - ramp_start >= ramp_time) begin
        temperature = ramp_to;
        ramping     = 0;
      end else
        temperature = ramp_from + (ramp_to - ramp_from) * (rise - ramp_start) / ramp_time;
    end
    update_band(rise);

    // The preset switch is taken as ideal and holds every filter node at vdd/2,
    // because the parameter file gives no switch resistance.
    if (preset) begin
      v_c1  = vdd / 2;
      vcp   = vdd / 2;
      vctrl = vdd / 2;
    end

    // oscillator at this edge, linear in vctrl over the cycle
    v0    = vctrl;
    f0    = osc_frequency(band_position, v0, temperature) + osc_offset;
    k0    = osc_gain(band_position, v0, temperature);
    swing = osc_swing(v0, temperature);
    gain  = k0;
    if (f0 <= 0) $fatal(1, "oscillator frequency %g Hz at vctrl %g V", f0, v0);

    // the divider is placed so that fb rises on this edge's crossing
    if (lock_pending) begin
      phase        = FB_HALF * 2 * $ceil(phase / (FB_HALF * 2)) + f0 * pd_offset;
      divider_next = $floor((phase - fb_offset * ratio / ref_period) / FB_HALF) + 1;
      divider_base = 0.0;
      stable_index = $floor(phase - f0 * pd_offset + 0.5) - ratio;
      lock_pending = 0;
    end
    phase        = phase + kick_pending;
    kick_pending = 0.0;

    // slip count and phase error at the sampling edge
    index       = $floor(phase - f0 * pd_offset + 0.5);
    cycle_count = $rtoi(index - stable_index);
    if (counting && ss && cycle_count != $rtoi(ratio)) slips = slips + 1;
    counting     = ss;
    stable_index = index;
    frequency    = f0;
    phase_error  = (phase - $floor(phase + 0.5)) / f0;
    cycles       = cycles + 1;

    // sampler A holds at the edge, pump A drives during its pulse
    theta     = 2.0 * PI * (phase - f0 * pd_offset - index);
    current_a = ss ? pd_gain(ref_duty) * (swing / pd_swing) * pd_curve(-theta) * ref_period / pulse_a_width
                   : 0.0;

    // The hold flip-flop takes div_reset at this edge as it stood before the
    // logic's update on the same edge. While it holds, fb stays high and the
    // PFD in reset. On release fb first rises one reference period and
    // fb_release_delay after this edge, later by the wait for the CML output's
    // next rising edge, and the PFD misses this edge.
    offset_cycles = fb_offset * ratio / ref_period;
    fll_charge = 0.0;
    if (hold_seen || held) begin
      pfd_advance(rise, fll);
      pfd_up       = 0;
      pfd_dn       = 0;
      pfd_reset_at = -1.0;
      only_sign    = 0;
      flag_active  = 0;
      flag_far     = 0;
    end
    if (hold_seen) begin
      if (!held) fb <= 1'b1;
      divider_base = phase + 1e9;
    end else if (held) begin
      divider_next = 2.0 * $floor(divider_next / 2.0) + 1.0;
      divider_base = CML_PERIOD * $ceil(phase / CML_PERIOD) + ratio + f0 * fb_release_delay
                   - FB_HALF - divider_next * FB_HALF;
    end else
      pfd_edge(1'b1, rise, fll);
    held      = hold_seen;
    hold_seen = div_reset === 1'b1;
    latch_time = rise + ref_duty * ref_period;
    latched    = 0;

    if (period != segments_period) build_segments(period);
    threshold     = divider_next * FB_HALF + offset_cycles + divider_base;
    phase_start   = phase;
    x0 = v_c1;
    x1 = vcp;
    x2 = vctrl;

    if (preset) begin
      // filter held, oscillator at a fixed frequency
      phase_end = phase_start + f0 * period;
      while (threshold <= phase_end) fb_toggle(rise, rise + period, phase_start, phase_end);
      pfd_to(rise + period);
      integral_sum = vctrl * period;
    end else if (!fll) begin
      // pump A alone: the cycle in one product, boundaries only where fb toggles
      v_c1  = c00*x0 + c01*x1 + c02*x2 + d0*current_a;
      vcp   = c10*x0 + c11*x1 + c12*x2 + d1*current_a;
      vctrl = c20*x0 + c21*x1 + c22*x2 + d2*current_a;
      boundary     = segments - 1;
      integral_sum = cq0[boundary]*x0 + cq1[boundary]*x1 + cq2[boundary]*x2 + ce[boundary]*current_a;
      phase_end    = phase_start + f0 * period + k0 * (integral_sum - v0 * period);
      while (threshold <= phase_end) begin
        if (threshold <= phase_start) fb_toggle(rise, rise, phase_start, phase_start);
        else begin
          // start two grid steps before the straight-line guess and walk up
          boundary = $rtoi($floor(SUBSTEPS * (threshold - phase_start) / (phase_end - phase_start))) - 2;
          if (boundary < 0) boundary = 0;
          if (boundary > segments - 1) boundary = segments - 1;
          bracket_low();
          boundary_phase();
          while (phase_high < threshold) begin
            time_low  = time_high;
            phase_low = phase_high;
            boundary  = boundary + 1;
            boundary_phase();
          end
          fb_toggle(rise + time_low, rise + time_high, phase_low, phase_high);
        end
      end
      if (only_sign != 0 || pfd_reset_at >= 0 || !latched) pfd_to(rise + period);
      else pfd_time = rise + period;
    end else begin
      // FLL on: segment by segment, its charge a mean current over each
      integral_sum = 0.0;
      for (int s = 0; s < segments; s++) begin
        step_length = segment_length[s];
        step_start  = rise + segment_start[s];
        step_end    = step_start + step_length;
        step_pump   = segment_pump[s] ? current_a : 0.0;
        x0 = v_c1;
        x1 = vcp;
        x2 = vctrl;
        v_c1  = p00[s]*x0 + p01[s]*x1 + p02[s]*x2 + g0[s]*step_pump;
        vcp   = p10[s]*x0 + p11[s]*x1 + p12[s]*x2 + g1[s]*step_pump;
        vctrl = p20[s]*x0 + p21[s]*x1 + p22[s]*x2 + g2[s]*step_pump;
        integral  = q0[s]*x0 + q1[s]*x1 + q2[s]*x2 + eta[s]*step_pump;
        phase_end = phase + f0 * step_length + k0 * (integral - v0 * step_length);

        fll_charge = 0.0;
        while (threshold <= phase_end) fb_toggle(step_start, step_end, phase, phase_end);
        pfd_to(step_end);
        if (fll_charge != 0.0) begin
          extra     = fll_charge / step_length;
          v_c1      = v_c1  + g0[s] * extra;
          vcp       = vcp   + g1[s] * extra;
          vctrl     = vctrl + g2[s] * extra;
          integral  = integral + eta[s] * extra;
          phase_end = phase_end + k0 * eta[s] * extra;
        end
        integral_sum = integral_sum + integral;
        phase = phase_end;

        // the pumps cannot drive a node beyond the rails
        v_c1  = clamp(v_c1, 0.0, vdd);
        vcp   = clamp(vcp, 0.0, vdd);
        vctrl = clamp(vctrl, 0.0, vdd);
      end
    end
    phase = phase_end;

    if (vcp < 0.0 || vcp > vdd || vctrl < 0.0 || vctrl > vdd || v_c1 < 0.0 || v_c1 > vdd) begin
      v_c1  = clamp(v_c1, 0.0, vdd);
      vcp   = clamp(vcp, 0.0, vdd);
      vctrl = clamp(vctrl, 0.0, vdd);
    end

    // window comparators behind their RC, driven by the cycle's mean vctrl
    node = comp_node + (integral_sum / period - comp_node) * (1.0 - $exp(-period / comp_delay));
    if ((node > comp_hi_limit) != comp_hi_next || (node < comp_lo_limit) != comp_lo_next) begin
      limit = (node > comp_hi_limit) != comp_hi_next ? comp_hi_limit : comp_lo_limit;
      edge_time = rise + period * clamp((limit - comp_node) / (node - comp_node), 0.0, 1.0);
      comp_hi_next = node > comp_hi_limit;
      comp_lo_next = node < comp_lo_limit;
      comp_hi <= #(delay_to(edge_time)) comp_hi_next;
      comp_lo <= #(delay_to(edge_time)) comp_lo_next;
    end
    comp_node = node;

    // SSDLL hold node
    if (dll_en !== 1'b1 || dll_preset === 1'b1) vdll = vdd / 2;
    else vdll = clamp(vdll + dll_drift * period, 0.0, vdd);
    dll_eor <= #(delay_to(rise + LATCH_DELAY)) (vdll <= DLL_LOW || vdll >= DLL_HIGH);
  endtask

  // ==========================================================================
  // Start and reference clock
  // ==========================================================================
  // The block never leaves its loop, so it runs once. It is an always block
  // because Verilator runs a delayed non-blocking assignment inside an
  // initial block as a blocking one, which would stall the cycle.
  always begin : reference
    real rise, period;
    read_parameters();
    build_shape();
    build_matrix();
    segments_period = -1.0;

    temperature        = temp_c;
    ramping            = 0;
    ref_duty           = 0.5;
    phase_step_pending = 0.0;
    osc_offset         = 0.0;
    fb_offset          = 0.0;
    kick_pending       = 0.0;
    dll_drift          = 0.0;
    lock_pending       = 0;

    v_c1          = vdd / 2;
    vcp           = vdd / 2;
    vctrl         = vdd / 2;
    comp_node     = vctrl;
    vdll          = vdd / 2;
    band_code     = 0;
    band_position = 0.0;
    band_moving   = 0;
    phase         = 0.25;
    divider_next  = 1.0;
    divider_base  = 0.0;
    held          = 0;
    hold_seen     = 0;
    slips         = 0;
    cycles        = 0;
    counting      = 0;
    stable_index  = 0.0;
    pfd_up        = 0;
    pfd_dn        = 0;
    pfd_reset_at  = -1.0;
    pfd_time      = 0.0;
    only_sign     = 0;
    flag_active    = 0;
    flag_far       = 0;
    latch_time     = 0.0;
    latched        = 1;

    fb           = 0;
    fll_active   = 0;
    phase_far    = 0;
    dll_eor      = 0;
    comp_hi_next = comp_node > comp_hi_limit;
    comp_lo_next = comp_node < comp_lo_limit;
    comp_hi      = comp_hi_next;
    comp_lo      = comp_lo_next;
    clk_ctrl     = 0;
    ref_in       = 0;

    // first edge one period in, so every output is defined before it
    #(ref_period * 1e12);
    forever begin
      rise     = $realtime * 1e-12;
      ref_in   = 1;
      clk_ctrl = ~clk_ctrl;

      // the logic updates on this clk_ctrl edge before the model reads it
      #(TICK * 1e12);
      period = ref_period + phase_step_pending;
      phase_step_pending = 0.0;
      run_cycle(rise, period);
      ref_in <= #(delay_to(rise + ref_duty * ref_period)) 1'b0;
      #(delay_to(rise + period));
    end
  end

endmodule
