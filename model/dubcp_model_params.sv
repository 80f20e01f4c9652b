`timescale 1ps/1fs

// Parameters of the real-number model, read once from the +params file. The tables live in
// package variables, so one parameter set serves every model instance in a simulation.
package dubcp_model_params;

  localparam int MAX_ROWS = 8192;
  localparam int NO_BAND = -1;
  localparam int MAX_TEMPS = 2;

  bit    loaded = 0;
  string corner = "";
  string source_path = "";

  real vdd, r_ohm, c1_f, c2_f, div_delay_s, div4_delay_s;
  real window_up_s, window_dn_s, vctrl_low_v, vctrl_high_v;
  real overlap_s = 1.2e-10;

  // the tune table is at the corner's temperature temp_c, and tune_temp rows add tables at others
  real temp_c = 27.0;
  int  temps = 0;
  real temp_value[0:MAX_TEMPS-1];
  int  temp_start[0:MAX_TEMPS-1][0:15];
  int  temp_count[0:MAX_TEMPS-1][0:15];

  real tap_v[0:3];
  real tap_r[0:3];

  // one flat store for every table: vctrl, then two value columns
  real store_v[0:MAX_ROWS-1];
  real store_a[0:MAX_ROWS-1];
  real store_b[0:MAX_ROWS-1];
  int  store_used = 0;

  int tune_start[0:15];
  int tune_count[0:15];

  int pump_codes = 0;
  int pump_code[0:31];
  int pump_start[0:31];
  int pump_count[0:31];

  int pulse_codes = 0;
  int pulse_code[0:31];
  int pulse_start[0:31];
  int pulse_count[0:31];

  // outer lines of the pulsed charge (slope, charge at zero offset) at the pulse rows' codes and
  // points, for fb late (up) and early (dn); without them the near-lock line is used throughout
  bit outer_given = 0;
  int up_start[0:31];
  int dn_start[0:31];

  // C2 of the vctrl node against vctrl, as the top level loads it; without rows C2 is c2_f
  int node_start = 0;
  int node_count = 0;

  bit band_warned[0:15];

  // raw rows as read, grouped after the whole file is in
  localparam int KIND_TUNE = 0, KIND_PUMP = 1, KIND_PULSE = 2, KIND_TEMP = 3, KIND_NODE = 4;
  localparam int KIND_UP = 5, KIND_DN = 6;
  int  raw_kind[0:MAX_ROWS-1];
  int  raw_key[0:MAX_ROWS-1];
  real raw_v[0:MAX_ROWS-1];
  real raw_a[0:MAX_ROWS-1];
  real raw_b[0:MAX_ROWS-1];
  int  raw_used = 0;

  function automatic string strip_comment(input string line);
    string letter;
    for (int i = 0; i < line.len(); i++) begin
      letter = line.substr(i, i);
      if (letter == "#" || letter == "\n") begin
        if (i == 0) return "";
        return line.substr(0, i - 1);
      end
    end
    return line;
  endfunction

  // Each line is split into words here, because the count that $sscanf returns is not portable.
  // Once the text ends before the format, Icarus returns the items read and Verilator returns -1.
  localparam int MAX_WORDS = 8;
  string word[0:MAX_WORDS-1];
  int    words = 0;

  function automatic bit blank(input byte letter);
    return letter == 8'd32 || letter == 8'd9 || letter == 8'd13 || letter == 8'd10;
  endfunction

  task automatic split(input string text);
    int first;
    words = 0;
    first = -1;
    for (int i = 0; i <= text.len(); i++) begin
      if (i < text.len() && !blank(text[i])) begin
        if (first < 0) first = i;
      end else if (first >= 0) begin
        if (words < MAX_WORDS) word[words] = text.substr(first, i - 1);
        words++;
        first = -1;
      end
    end
  endtask

  // digits with at most a sign, a point and an exponent, so that "1.2x" is no number
  function automatic bit numeric(input string text, input bit whole);
    byte letter;
    bit digit, point, exponent;
    {digit, point, exponent} = '0;
    for (int i = 0; i < text.len(); i++) begin
      letter = text[i];
      if (letter >= "0" && letter <= "9") begin
        digit = 1;
      end else if (letter == "+" || letter == "-") begin
        if (i > 0 && (whole || (text[i - 1] != "e" && text[i - 1] != "E"))) return 0;
      end else if (letter == "." && !whole && !point && !exponent) begin
        point = 1;
      end else if ((letter == "e" || letter == "E") && !whole && digit && !exponent) begin
        exponent = 1;
        digit = 0;
      end else begin
        return 0;
      end
    end
    return digit;
  endfunction

  // Icarus takes no array element as the text of $sscanf, hence the copy
  task automatic read_real(input int index, output real value, inout bit ok);
    string text;
    value = 0.0;
    text = "";
    if (index < words) text = word[index];
    if (!numeric(text, 0) || $sscanf(text, "%f", value) != 1) ok = 0;
  endtask

  task automatic read_int(input int index, output int value, inout bit ok);
    string text;
    value = 0;
    text = "";
    if (index < words) text = word[index];
    if (!numeric(text, 1) || $sscanf(text, "%d", value) != 1) ok = 0;
  endtask

  task automatic fail(input string path, input int line_number, input string why);
    $fatal(1, "dubcp_model: %s line %0d: %s", path, line_number, why);
  endtask

  task automatic add_raw(input int kind, input int key, input real v, input real a, input real b,
                         input string path, input int line_number);
    if (raw_used >= MAX_ROWS) fail(path, line_number, "too many table rows");
    raw_kind[raw_used] = kind;
    raw_key[raw_used] = key;
    raw_v[raw_used] = v;
    raw_a[raw_used] = a;
    raw_b[raw_used] = b;
    raw_used++;
  endtask

  // copy the raw rows of one table and key into the store, in file order
  task automatic group(input int kind, input int key, output int start, output int count,
                       input string path, input string name);
    start = store_used;
    count = 0;
    for (int i = 0; i < raw_used; i++) begin
      if (raw_kind[i] != kind || raw_key[i] != key) continue;
      if (count > 0 && raw_v[i] <= store_v[store_used - 1])
        $fatal(1, "dubcp_model: %s: %s %0d vctrl not rising at %g V", path, name, key, raw_v[i]);
      store_v[store_used] = raw_v[i];
      store_a[store_used] = raw_a[i];
      store_b[store_used] = raw_b[i];
      store_used++;
      count++;
    end
  endtask

  task automatic load(input string path);
    int fd, line_number, band, code, sel;
    string line, key, text;
    real v, a, b, value;
    bit ok;
    bit seen_vdd, seen_r, seen_c1, seen_c2, seen_div, seen_div4, seen_window_up, seen_window_dn;
    bit seen_low, seen_high;
    bit seen_corner, seen_overlap, seen_temp;
    real temperature;
    int slot;
    bit seen_tap[0:3];
    bit seen_code[0:31];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dubcp_model: cannot open parameter file '%s'", path);
    source_path = path;
    {seen_vdd, seen_r, seen_c1, seen_c2, seen_div, seen_div4, seen_window_up, seen_window_dn} = '0;
    {seen_low, seen_high} = '0;
    seen_corner = 0;
    seen_overlap = 0;
    seen_temp = 0;
    temps = 0;
    for (int i = 0; i < 4; i++) seen_tap[i] = 0;
    raw_used = 0;
    store_used = 0;
    line_number = 0;

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      text = strip_comment(line);
      split(text);
      if (words == 0) continue;
      key = word[0];

      if (key == "corner") begin
        if (words != 2) fail(path, line_number, "corner takes one word");
        corner = word[1];
        if (seen_corner) fail(path, line_number, "corner given twice");
        seen_corner = 1;
      end else if (key == "vdd" || key == "r_ohm" || key == "c1_f" || key == "c2_f"
                   || key == "div_delay_s" || key == "div4_delay_s" || key == "window_up_s"
                   || key == "window_dn_s"
                   || key == "vctrl_low_v" || key == "vctrl_high_v" || key == "overlap_s"
                   || key == "temp_c") begin
        ok = words == 2;
        read_real(1, value, ok);
        if (!ok)
          fail(path, line_number, {key, " takes one number"});
        if (key == "vdd") begin
          if (seen_vdd) fail(path, line_number, "vdd given twice");
          vdd = value; seen_vdd = 1;
        end else if (key == "r_ohm") begin
          if (seen_r) fail(path, line_number, "r_ohm given twice");
          r_ohm = value; seen_r = 1;
        end else if (key == "c1_f") begin
          if (seen_c1) fail(path, line_number, "c1_f given twice");
          c1_f = value; seen_c1 = 1;
        end else if (key == "c2_f") begin
          if (seen_c2) fail(path, line_number, "c2_f given twice");
          c2_f = value; seen_c2 = 1;
        end else if (key == "div_delay_s") begin
          if (seen_div) fail(path, line_number, "div_delay_s given twice");
          div_delay_s = value; seen_div = 1;
        end else if (key == "div4_delay_s") begin
          if (seen_div4) fail(path, line_number, "div4_delay_s given twice");
          div4_delay_s = value; seen_div4 = 1;
        end else if (key == "window_up_s") begin
          if (seen_window_up) fail(path, line_number, "window_up_s given twice");
          window_up_s = value; seen_window_up = 1;
        end else if (key == "window_dn_s") begin
          if (seen_window_dn) fail(path, line_number, "window_dn_s given twice");
          window_dn_s = value; seen_window_dn = 1;
        end else if (key == "vctrl_low_v") begin
          if (seen_low) fail(path, line_number, "vctrl_low_v given twice");
          vctrl_low_v = value; seen_low = 1;
        end else if (key == "vctrl_high_v") begin
          if (seen_high) fail(path, line_number, "vctrl_high_v given twice");
          vctrl_high_v = value; seen_high = 1;
        end else if (key == "temp_c") begin
          if (seen_temp) fail(path, line_number, "temp_c given twice");
          temp_c = value; seen_temp = 1;
        end else begin
          if (seen_overlap) fail(path, line_number, "overlap_s given twice");
          overlap_s = value; seen_overlap = 1;
        end
      end else if (key == "preset_tap") begin
        ok = words == 4;
        read_int(1, sel, ok);
        read_real(2, v, ok);
        read_real(3, a, ok);
        if (!ok)
          fail(path, line_number, "preset_tap takes sel, voltage and resistance");
        if (sel < 1 || sel > 3) fail(path, line_number, "preset_tap sel must be 1, 2 or 3");
        if (seen_tap[sel]) fail(path, line_number, "preset_tap sel given twice");
        if (a <= 0.0) fail(path, line_number, "preset_tap resistance must be positive");
        tap_v[sel] = v;
        tap_r[sel] = a;
        seen_tap[sel] = 1;
      end else if (key == "tune") begin
        ok = words == 4;
        read_int(1, band, ok);
        read_real(2, v, ok);
        read_real(3, a, ok);
        if (!ok)
          fail(path, line_number, "tune takes band, vctrl and frequency");
        if (band < 0 || band > 15) fail(path, line_number, "band outside 0 to 15");
        if (a <= 0.0) fail(path, line_number, "frequency must be positive");
        add_raw(KIND_TUNE, band, v, a, 0.0, path, line_number);
      end else if (key == "tune_temp") begin
        ok = words == 5;
        read_real(1, temperature, ok);
        read_int(2, band, ok);
        read_real(3, v, ok);
        read_real(4, a, ok);
        if (!ok)
          fail(path, line_number, "tune_temp takes temperature, band, vctrl and frequency");
        if (band < 0 || band > 15) fail(path, line_number, "band outside 0 to 15");
        if (a <= 0.0) fail(path, line_number, "frequency must be positive");
        slot = -1;
        for (int k = 0; k < temps; k++) if (temp_value[k] == temperature) slot = k;
        if (slot < 0) begin
          if (temps >= MAX_TEMPS) fail(path, line_number, "too many tune_temp temperatures");
          slot = temps;
          temp_value[slot] = temperature;
          temps++;
        end
        add_raw(KIND_TEMP, slot * 16 + band, v, a, 0.0, path, line_number);
      end else if (key == "node_c2") begin
        ok = words == 3;
        read_real(1, v, ok);
        read_real(2, a, ok);
        if (!ok)
          fail(path, line_number, "node_c2 takes vctrl and capacitance");
        if (a <= 0.0) fail(path, line_number, "node_c2 capacitance must be positive");
        add_raw(KIND_NODE, 0, v, a, 0.0, path, line_number);
      end else if (key == "pump") begin
        ok = words == 5;
        read_int(1, code, ok);
        read_real(2, v, ok);
        read_real(3, a, ok);
        read_real(4, b, ok);
        if (!ok)
          fail(path, line_number, "pump takes code, vctrl, I_UP and I_DN");
        if (code < 1 || code > 31) fail(path, line_number, "pump code outside 1 to 31");
        add_raw(KIND_PUMP, code, v, a, b, path, line_number);
      end else if (key == "pulse") begin
        ok = words == 5;
        read_int(1, code, ok);
        read_real(2, v, ok);
        read_real(3, a, ok);
        read_real(4, b, ok);
        if (!ok)
          fail(path, line_number, "pulse takes code, vctrl, ICP_EFF and OFFSET");
        if (code < 1 || code > 31) fail(path, line_number, "pulse code outside 1 to 31");
        add_raw(KIND_PULSE, code, v, a, b, path, line_number);
      end else if (key == "pulse_outer") begin
        real up_slope, up_charge, dn_slope, dn_charge;
        ok = words == 7;
        read_int(1, code, ok);
        read_real(2, v, ok);
        read_real(3, up_slope, ok);
        read_real(4, up_charge, ok);
        read_real(5, dn_slope, ok);
        read_real(6, dn_charge, ok);
        if (!ok)
          fail(path, line_number, "pulse_outer takes code, vctrl, UP_SLOPE, UP_CHARGE, DN_SLOPE and DN_CHARGE");
        if (code < 1 || code > 31) fail(path, line_number, "pulse_outer code outside 1 to 31");
        if (up_slope <= 0.0 || dn_slope <= 0.0) fail(path, line_number, "pulse_outer slopes must be positive");
        add_raw(KIND_UP, code, v, up_slope, up_charge, path, line_number);
        add_raw(KIND_DN, code, v, dn_slope, dn_charge, path, line_number);
      end else begin
        fail(path, line_number, {"unknown key '", key, "'"});
      end
    end
    $fclose(fd);

    if (!seen_corner) $fatal(1, "dubcp_model: %s lacks corner", path);
    if (!seen_vdd) $fatal(1, "dubcp_model: %s lacks vdd", path);
    if (!seen_r) $fatal(1, "dubcp_model: %s lacks r_ohm", path);
    if (!seen_c1) $fatal(1, "dubcp_model: %s lacks c1_f", path);
    if (!seen_c2) $fatal(1, "dubcp_model: %s lacks c2_f", path);
    if (!seen_div) $fatal(1, "dubcp_model: %s lacks div_delay_s", path);
    if (!seen_div4) $fatal(1, "dubcp_model: %s lacks div4_delay_s", path);
    if (!seen_window_up) $fatal(1, "dubcp_model: %s lacks window_up_s", path);
    if (!seen_window_dn) $fatal(1, "dubcp_model: %s lacks window_dn_s", path);
    if (!seen_low) $fatal(1, "dubcp_model: %s lacks vctrl_low_v", path);
    if (!seen_high) $fatal(1, "dubcp_model: %s lacks vctrl_high_v", path);
    for (int s = 1; s <= 3; s++)
      if (!seen_tap[s]) $fatal(1, "dubcp_model: %s lacks preset_tap %0d", path, s);
    if (r_ohm <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0 || vdd <= 0.0 || overlap_s <= 0.0
        || window_up_s <= 0.0 || window_dn_s <= 0.0)
      $fatal(1, "dubcp_model: %s: vdd, r_ohm, c1_f, c2_f, overlap_s and the windows must be positive",
             path);
    if (div_delay_s < 0.0 || div4_delay_s < 0.0)
      $fatal(1, "dubcp_model: %s: delays must not be negative", path);
    tap_v[0] = tap_v[2];
    tap_r[0] = tap_r[2];

    // tuning tables, at least five points a band
    for (int band_index = 0; band_index < 16; band_index++) begin
      int start, count;
      group(KIND_TUNE, band_index, start, count, path, "tune band");
      tune_start[band_index] = start;
      tune_count[band_index] = count;
      if (tune_count[band_index] > 0 && tune_count[band_index] < 5)
        $fatal(1, "dubcp_model: %s: tune band %0d has %0d points, needs 5", path, band_index,
               tune_count[band_index]);
      band_warned[band_index] = 0;
    end
    if (store_used == 0) $fatal(1, "dubcp_model: %s lacks tune rows", path);

    // tables at other temperatures: every band of the tune table, none at the corner's own
    if (temps > 0 && !seen_temp) $fatal(1, "dubcp_model: %s has tune_temp rows but no temp_c", path);
    for (int k = 0; k < temps; k++) begin
      if (temp_value[k] == temp_c)
        $fatal(1, "dubcp_model: %s: tune_temp at the corner's own %g C", path, temp_c);
      for (int band_index = 0; band_index < 16; band_index++) begin
        int start, count;
        group(KIND_TEMP, k * 16 + band_index, start, count, path, "tune_temp band");
        temp_start[k][band_index] = start;
        temp_count[k][band_index] = count;
        if ((count > 0) != (tune_count[band_index] > 0))
          $fatal(1, "dubcp_model: %s: band %0d has a table at %g C or at %g C but not both", path,
                 band_index, temp_value[k], temp_c);
        if (count > 0 && count < 5)
          $fatal(1, "dubcp_model: %s: tune_temp band %0d at %g C has %0d points, needs 5", path,
                 band_index, temp_value[k], count);
      end
    end

    // node table, at least two points
    group(KIND_NODE, 0, node_start, node_count, path, "node_c2");
    if (node_count == 1) $fatal(1, "dubcp_model: %s: node_c2 has one point, needs 2", path);

    // pump and pulse tables in rising code, at least two points a code
    for (int kind = KIND_PUMP; kind <= KIND_PULSE; kind++) begin
      int found;
      for (int c = 0; c < 32; c++) seen_code[c] = 0;
      for (int i = 0; i < raw_used; i++) if (raw_kind[i] == kind) seen_code[raw_key[i]] = 1;
      found = 0;
      for (int c = 1; c < 32; c++) begin
        int start, count;
        if (!seen_code[c]) continue;
        if (kind == KIND_PUMP) group(kind, c, start, count, path, "pump code");
        else group(kind, c, start, count, path, "pulse code");
        if (count < 2) $fatal(1, "dubcp_model: %s: code %0d has one point, needs 2", path, c);
        if (kind == KIND_PUMP) begin
          pump_code[found] = c; pump_start[found] = start; pump_count[found] = count;
        end else begin
          pulse_code[found] = c; pulse_start[found] = start; pulse_count[found] = count;
        end
        found++;
      end
      if (found == 0 && kind == KIND_PUMP) $fatal(1, "dubcp_model: %s lacks pump rows", path);
      if (found == 0 && kind == KIND_PULSE) $fatal(1, "dubcp_model: %s lacks pulse rows", path);
      if (kind == KIND_PUMP) pump_codes = found; else pulse_codes = found;
    end

    // outer lines at exactly the pulse rows' codes and points
    outer_given = 0;
    for (int i = 0; i < raw_used; i++) if (raw_kind[i] == KIND_UP) outer_given = 1;
    if (outer_given) begin
      for (int c = 0; c < 32; c++) seen_code[c] = 0;
      for (int i = 0; i < raw_used; i++) if (raw_kind[i] == KIND_UP) seen_code[raw_key[i]] = 1;
      for (int c = 1; c < 32; c++) begin
        bit listed;
        listed = 0;
        for (int k = 0; k < pulse_codes; k++) if (pulse_code[k] == c) listed = 1;
        if (seen_code[c] != listed)
          $fatal(1, "dubcp_model: %s: pulse_outer and pulse rows differ in code %0d", path, c);
      end
      for (int k = 0; k < pulse_codes; k++) begin
        int start, count;
        for (int kind = KIND_UP; kind <= KIND_DN; kind++) begin
          group(kind, pulse_code[k], start, count, path, "pulse_outer code");
          if (count != pulse_count[k])
            $fatal(1, "dubcp_model: %s: pulse_outer code %0d has %0d points, pulse has %0d", path,
                   pulse_code[k], count, pulse_count[k]);
          for (int j = 0; j < count; j++)
            if (store_v[start + j] != store_v[pulse_start[k] + j])
              $fatal(1, "dubcp_model: %s: pulse_outer code %0d is not at the pulse rows' points", path,
                     pulse_code[k]);
          if (kind == KIND_UP) up_start[k] = start; else dn_start[k] = start;
        end
      end
    end

    loaded = 1;
  endtask

  // table lookups, piecewise linear, held at the ends
  function automatic real interp(input int start, input int count, input bit column_b, input real v);
    int last, i;
    real y0, y1;
    last = start + count - 1;
    if (v <= store_v[start]) return column_b ? store_b[start] : store_a[start];
    if (v >= store_v[last]) return column_b ? store_b[last] : store_a[last];
    i = start;
    while (store_v[i + 1] < v) i++;
    y0 = column_b ? store_b[i] : store_a[i];
    y1 = column_b ? store_b[i + 1] : store_a[i + 1];
    return y0 + (y1 - y0) * (v - store_v[i]) / (store_v[i + 1] - store_v[i]);
  endfunction

  function automatic real c2_at(input real v);
    if (node_count == 0) return c2_f;
    return interp(node_start, node_count, 0, v);
  endfunction

  // tuning, with a missing band taken from its two nearest measured neighbours
  function automatic int neighbour(input int band, input int rank);
    int found, result, candidate;
    found = 0;
    result = NO_BAND;
    for (int distance = 1; distance < 16; distance++)
      for (int sign = -1; sign <= 1; sign += 2) begin
        candidate = band + sign * distance;
        if (result == NO_BAND && candidate >= 0 && candidate <= 15) begin
          if (tune_count[candidate] > 0) begin
            if (found == rank) result = candidate;
            found++;
          end
        end
      end
    return result;
  endfunction

  function automatic real tune_freq(input int band, input real v);
    int first, second;
    real f_first, f_second;
    if (tune_count[band] > 0) return interp(tune_start[band], tune_count[band], 0, v);
    if (!band_warned[band]) begin
      $warning("dubcp_model: band %0d has no tuning table, taken from its neighbours", band);
      band_warned[band] = 1;
    end
    first = neighbour(band, 0);
    second = neighbour(band, 1);
    f_first = interp(tune_start[first], tune_count[first], 0, v);
    if (second == NO_BAND) return f_first;
    f_second = interp(tune_start[second], tune_count[second], 0, v);
    return f_first + (f_second - f_first) * real'(band - first) / real'(second - first);
  endfunction

  // Tuning at a temperature, linear in temperature between the two nearest tables (the corner's
  // own among them) and held beyond the outermost ones.
  function automatic real tune_freq_at(input int band, input real v, input real temperature);
    real below_t, above_t, below_hz, above_hz, table_hz;
    bit below_seen, above_seen;
    if (temps == 0 || temperature == temp_c || tune_count[band] == 0) return tune_freq(band, v);
    below_seen = 0;
    above_seen = 0;
    for (int k = -1; k < temps; k++) begin
      real t;
      t = (k < 0) ? temp_c : temp_value[k];
      table_hz = (k < 0) ? tune_freq(band, v) : interp(temp_start[k][band], temp_count[k][band], 0, v);
      if (t <= temperature && (!below_seen || t > below_t)) begin
        below_t = t; below_hz = table_hz; below_seen = 1;
      end
      if (t >= temperature && (!above_seen || t < above_t)) begin
        above_t = t; above_hz = table_hz; above_seen = 1;
      end
    end
    if (!below_seen) return above_hz;
    if (!above_seen || above_t == below_t) return below_hz;
    return below_hz + (above_hz - below_hz) * (temperature - below_t) / (above_t - below_t);
  endfunction

  // code bracketing: below and above the measured codes the currents scale with code
  function automatic int code_at(input bit pulse_table, input int index);
    return pulse_table ? pulse_code[index] : pump_code[index];
  endfunction

  function automatic int code_count(input bit pulse_table);
    return pulse_table ? pulse_codes : pump_codes;
  endfunction

  function automatic int code_low(input int code, input bit pulse_table);
    int low;
    if (code <= code_at(pulse_table, 0)) return 0;
    if (code >= code_at(pulse_table, code_count(pulse_table) - 1)) return code_count(pulse_table) - 1;
    low = 0;
    while (code_at(pulse_table, low + 1) <= code) low++;
    return low;
  endfunction

  function automatic real code_weight(input int code, input bit pulse_table);
    int low;
    low = code_low(code, pulse_table);
    if (code <= code_at(pulse_table, low) || low == code_count(pulse_table) - 1) return 0.0;
    return real'(code - code_at(pulse_table, low))
           / real'(code_at(pulse_table, low + 1) - code_at(pulse_table, low));
  endfunction

  function automatic real code_scale(input int code, input bit pulse_table);
    int low;
    low = code_low(code, pulse_table);
    if (code < code_at(pulse_table, 0) || code > code_at(pulse_table, code_count(pulse_table) - 1))
      return real'(code) / real'(code_at(pulse_table, low));
    return 1.0;
  endfunction

  // DC currents of one measured code, falling to zero at the rails outside the table
  function automatic real dc_at(input int index, input bit sink, input real v);
    int start, last;
    start = pump_start[index];
    last = start + pump_count[index] - 1;
    if (sink && v < store_v[start]) return (v <= 0.0) ? 0.0 : store_b[start] * v / store_v[start];
    if (!sink && v > store_v[last])
      return (v >= vdd) ? 0.0 : store_a[last] * (vdd - v) / (vdd - store_v[last]);
    return interp(start, pump_count[index], sink, v);
  endfunction

  function automatic real pump_dc(input int code, input bit sink, input real v);
    int low;
    real weight;
    low = code_low(code, 0);
    weight = code_weight(code, 0);
    if (weight == 0.0) return code_scale(code, 0) * dc_at(low, sink, v);
    return (1.0 - weight) * dc_at(low, sink, v) + weight * dc_at(low + 1, sink, v);
  endfunction

  // effective pulsed current of one measured code; outside its vctrl span it follows the DC current
  function automatic real icp_at(input int index, input int code, input bit sink, input real v);
    int start, last;
    real edge_v, dc_edge, dc_here;
    start = pulse_start[index];
    last = start + pulse_count[index] - 1;
    if (v >= store_v[start] && v <= store_v[last]) return interp(start, pulse_count[index], 0, v);
    edge_v = (v < store_v[start]) ? store_v[start] : store_v[last];
    dc_edge = pump_dc(code, sink, edge_v);
    dc_here = pump_dc(code, sink, v);
    if (dc_edge <= 0.0) return 0.0;
    return interp(start, pulse_count[index], 0, edge_v) * dc_here / dc_edge;
  endfunction

  function automatic real pulse_icp(input int code, input bit sink, input real v);
    int low;
    real weight;
    low = code_low(code, 1);
    weight = code_weight(code, 1);
    if (weight == 0.0) return code_scale(code, 1) * icp_at(low, pulse_code[low], sink, v);
    return (1.0 - weight) * icp_at(low, pulse_code[low], sink, v)
           + weight * icp_at(low + 1, pulse_code[low + 1], sink, v);
  endfunction

  // outer line of one side at (code, v), column 0 the slope and 1 the charge at zero offset;
  // outside the measured codes both scale with code, as the pulsed current does
  function automatic real pulse_outer(input int code, input bit sink, input bit column, input real v);
    int low, start_low, start_high;
    real weight, value;
    low = code_low(code, 1);
    weight = code_weight(code, 1);
    start_low = sink ? dn_start[low] : up_start[low];
    value = interp(start_low, pulse_count[low], column, v);
    if (weight == 0.0) return code_scale(code, 1) * value;
    start_high = sink ? dn_start[low + 1] : up_start[low + 1];
    return (1.0 - weight) * value + weight * interp(start_high, pulse_count[low + 1], column, v);
  endfunction

  function automatic real pulse_offset(input int code, input real v);
    int low;
    real weight;
    low = code_low(code, 1);
    weight = code_weight(code, 1);
    if (weight == 0.0) return interp(pulse_start[low], pulse_count[low], 1, v);
    return (1.0 - weight) * interp(pulse_start[low], pulse_count[low], 1, v)
           + weight * interp(pulse_start[low + 1], pulse_count[low + 1], 1, v);
  endfunction

endpackage
