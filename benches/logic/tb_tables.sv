// =============================================================================
// tb_tables.sv               Response tables of the lane stand-ins
// =============================================================================

package tb_tables;

  localparam int  LANES       = 16;
  localparam int  CODES       = 256;
  localparam int  DCDS        = 16;
  localparam int  TRIMS       = 127;
  localparam int  EYE_POINTS  = 1024;     // most rows of an eye contour
  localparam int  JITTER_TAPS = 33;       // -4 to 4 rms of jitter
  localparam real ERROR_FLOOR = 1e-30;
  localparam real LOG_ZERO    = -1000.0;  // log of an error below the floor

  // ---------------------------------------------------------------------------
  // Tables in force, per lane
  // ---------------------------------------------------------------------------

  real delay_ps     [LANES][CODES];
  real offset_ps    [LANES][CODES];
  real error_a      [LANES][CODES];
  real error_b      [LANES][CODES][DCDS];
  real shift_ps     [LANES][DCDS];
  real ones_a       [LANES][TRIMS];
  real ones_b       [LANES][TRIMS];
  real threshold    [LANES][2][TRIMS];
  real eye_top      [LANES][EYE_POINTS];
  real eye_bottom   [LANES][EYE_POINTS];
  real eye_first_ps [LANES];
  real eye_step_ps  [LANES];
  int  eye_rows     [LANES];
  real ui_ps = 125.0;
  real sensitivity_mv;
  real noise_mv;
  real jitter_ps;

  // Log of each slicer's error against time from the eye centre, and the
  // trim row it was worked out for (-1 before the first)
  real log_error [LANES][2][EYE_POINTS];
  int  error_row [LANES][2];

  // last offset asked for and its error, since codes change seldom
  real asked_ps  [LANES][2];
  real answer    [LANES][2];

  // model's codes of the last set read
  int    model_code   [LANES];
  int    model_dcd    [LANES];
  int    model_trim_a [LANES];
  int    model_trim_b [LANES];
  bit    set_bits     [LANES];
  real   set_temp_c;
  string set_name;

  int    problems = 0;
  bit    loaded   = 0;
  string line;

  // ---------------------------------------------------------------------------
  // Reading
  // ---------------------------------------------------------------------------

  function automatic void problem(input string message);
    $display("bench: %s", message);
    problems++;
  endfunction

  // Next line that is neither blank nor a comment, into line; 0 at the end
  // of the file
  function automatic bit next_line(input int file);
    forever begin
      line = "";
      if ($fgets(line, file) == 0) return 0;
      for (int k = 0; k < line.len(); k++) begin
        if (line[k] == "#") break;
        if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r") return 1;
      end
    end
  endfunction

  function automatic int open_table(input string path);
    int file;
    file = $fopen(path, "r");
    if (file == 0) problem($sformatf("cannot read %s", path));
    return file;
  endfunction

  function automatic void read_deskew(input string path, input int lane);
    int    file;
    int    row;
    int    count;
    int    code;
    real   v [20];
    file = open_table(path);
    if (file == 0) return;
    row = 0;
    while (next_line(file)) begin
      count = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                      code, v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9], v[10],
                      v[11], v[12], v[13], v[14], v[15], v[16], v[17], v[18], v[19]);
      if (count != 20 || code != row || row >= CODES) begin
        problem($sformatf("%s: row %0d is garbled", path, row));
        $fclose(file);
        return;
      end
      delay_ps[lane][row]  = v[1];
      offset_ps[lane][row] = v[2];
      error_a[lane][row]   = v[3];
      for (int d = 0; d < DCDS; d++) error_b[lane][row][d] = v[4 + d];
      for (int k = 3; k < 20; k++)
        if (!(v[k] >= 0.0 && v[k] <= 0.5)) problem($sformatf("%s: code %0d has an error outside 0 to 0.5", path, row));
      row++;
    end
    $fclose(file);
    if (row != CODES) problem($sformatf("%s: %0d rows, expected %0d", path, row, CODES));
  endfunction

  function automatic void read_dcd(input string path, input int lane);
    int    file;
    int    row;
    int    code;
    real   shift;
    file = open_table(path);
    if (file == 0) return;
    row = 0;
    while (next_line(file)) begin
      if ($sscanf(line, "%d %f", code, shift) != 2 || code != row || row >= DCDS) begin
        problem($sformatf("%s: row %0d is garbled", path, row));
        $fclose(file);
        return;
      end
      shift_ps[lane][row] = shift;
      row++;
    end
    $fclose(file);
    if (row != DCDS) problem($sformatf("%s: %0d rows, expected %0d", path, row, DCDS));
  endfunction

  function automatic void read_trim(input string path, input int lane);
    int    file;
    int    row;
    int    code;
    real   a;
    real   b;
    real   level_a;
    real   level_b;
    file = open_table(path);
    if (file == 0) return;
    row = 0;
    while (next_line(file)) begin
      if ($sscanf(line, "%d %f %f %f %f", code, a, b, level_a, level_b) != 5 || code != row - 63 || row >= TRIMS
          || !(a >= 0.0 && a <= 1.0) || !(b >= 0.0 && b <= 1.0)
          || !(level_a > -1000.0 && level_a < 1000.0) || !(level_b > -1000.0 && level_b < 1000.0)) begin
        problem($sformatf("%s: row %0d is garbled", path, row));
        $fclose(file);
        return;
      end
      ones_a[lane][row] = a;
      ones_b[lane][row] = b;
      threshold[lane][0][row] = level_a;
      threshold[lane][1][row] = level_b;
      row++;
    end
    $fclose(file);
    if (row != TRIMS) problem($sformatf("%s: %0d rows, expected %0d", path, row, TRIMS));
  endfunction

  // Eye contour on an even grid that covers every sampling instant
  function automatic void read_eye(input string path, input int lane);
    int    file;
    int    row;
    real   time_ps;
    real   top;
    real   bottom;
    real   first;
    real   step;
    file = open_table(path);
    if (file == 0) return;
    row = 0;
    first = 0.0;
    step = 0.0;
    while (next_line(file)) begin
      if ($sscanf(line, "%f %f %f", time_ps, top, bottom) != 3 || row >= EYE_POINTS
          || !(top > -10000.0 && top < 10000.0) || !(bottom > -10000.0 && bottom < 10000.0)) begin
        problem($sformatf("%s: row %0d is garbled", path, row));
        $fclose(file);
        return;
      end
      if (row == 0) first = time_ps;
      if (row == 1) step = time_ps - first;
      if (row >= 1 && !(step > 0.0 && time_ps - first - row * step < 1e-3 && time_ps - first - row * step > -1e-3)) begin
        problem($sformatf("%s: row %0d is off the even grid", path, row));
        $fclose(file);
        return;
      end
      eye_top[lane][row] = top;
      eye_bottom[lane][row] = bottom;
      row++;
    end
    $fclose(file);
    eye_first_ps[lane] = first;
    eye_step_ps[lane] = step;
    eye_rows[lane] = row;
    if (row < 2 || first > -0.5 * ui_ps - 4.0 * jitter_ps || first + (row - 1) * step < 0.5 * ui_ps + 4.0 * jitter_ps)
      problem($sformatf("%s: the eye does not cover one UI and the jitter around its centre", path));
  endfunction

  // One set folder. set.txt names the bits present; a nominal or ramp set
  // must hold all sixteen. Returns the number of problems found.
  function automatic int read_set(input string folder, input bit every_bit);
    int    file;
    int    at_start;
    int    bits;
    int    count;
    int    bit_index;
    int    code;
    int    dcd;
    int    trim_a;
    int    trim_b;
    int    first_code;
    int    first_dcd;
    string path;
    string name;
    real   temp;
    real   ui;
    bit    seen [LANES];

    at_start = problems;
    path = {folder, "/set.txt"};
    file = open_table(path);
    if (file == 0) return problems - at_start;
    if (!next_line(file) || $sscanf(line, "%s %f %f %d %d", name, temp, ui, first_code, first_dcd) != 5) begin
      problem($sformatf("%s: no set line", path));
      $fclose(file);
      return problems - at_start;
    end
    if (ui != 125.0) problem($sformatf("%s: UI %f ps, the logic runs at 125 ps", path, ui));
    ui_ps = ui;
    if (!next_line(file) || $sscanf(line, "slicer sensitivity_mv %f noise_mv %f jitter_ps %f",
                                    sensitivity_mv, noise_mv, jitter_ps) != 3
        || !(sensitivity_mv >= 0.0) || !(noise_mv > 0.0) || !(jitter_ps >= 0.0)) begin
      problem($sformatf("%s: no slicer line", path));
      $fclose(file);
      return problems - at_start;
    end
    bits = 0;
    for (int k = 0; k < LANES; k++) seen[k] = 0;
    while (next_line(file)) begin
      count = $sscanf(line, "bit %d code %d dcd %d trim_a %d trim_b %d", bit_index, code, dcd, trim_a, trim_b);
      if (count != 5 || bit_index < 0 || bit_index >= LANES || seen[bit_index]) begin
        problem($sformatf("%s: garbled bit line '%s'", path, line));
        continue;
      end
      seen[bit_index] = 1;
      bits++;
      model_code[bit_index]   = code;
      model_dcd[bit_index]    = dcd;
      model_trim_a[bit_index] = trim_a;
      model_trim_b[bit_index] = trim_b;
      read_deskew($sformatf("%s/deskew_b%02d.txt", folder, bit_index), bit_index);
      read_dcd($sformatf("%s/dcd_b%02d.txt", folder, bit_index), bit_index);
      read_trim($sformatf("%s/trim_b%02d.txt", folder, bit_index), bit_index);
      read_eye($sformatf("%s/eye_b%02d.txt", folder, bit_index), bit_index);
      error_row[bit_index][0] = -1;
      error_row[bit_index][1] = -1;
    end
    $fclose(file);
    if (bits == 0 || (every_bit && bits != LANES))
      problem($sformatf("%s: %0d bits, expected %0d", path, bits, every_bit ? LANES : 1));
    set_name = name;
    set_temp_c = temp;
    for (int k = 0; k < LANES; k++) set_bits[k] = seen[k];
    loaded = problems == at_start;
    return problems - at_start;
  endfunction

  // ---------------------------------------------------------------------------
  // Slicer errors
  // ---------------------------------------------------------------------------

  // erfc with a fractional error below 1.2e-7 (Chebyshev fit). Above 9 it
  // is below 1e-36 and is taken as 0, which saves most of the work in an
  // open eye.
  function automatic real erfc(input real x);
    real z;
    real t;
    real value;
    if (x > 9.0) return 0.0;
    z = x < 0.0 ? -x : x;
    t = 1.0 / (1.0 + 0.5 * z);
    value = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
            + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
            + t * (-0.82215223 + t * 0.17087277)))))))));
    return x < 0.0 ? 2.0 - value : value;
  endfunction

  function automatic void contour_at(input int lane, input real time_ps, output real top, output real bottom);
    real place;
    real share;
    int  index;
    place = (time_ps - eye_first_ps[lane]) / eye_step_ps[lane];
    if (place <= 0.0) begin
      top = eye_top[lane][0];
      bottom = eye_bottom[lane][0];
      return;
    end
    index = int'($floor(place));
    if (index >= eye_rows[lane] - 1) begin
      top = eye_top[lane][eye_rows[lane] - 1];
      bottom = eye_bottom[lane][eye_rows[lane] - 1];
      return;
    end
    share = place - index;
    top = eye_top[lane][index] + share * (eye_top[lane][index + 1] - eye_top[lane][index]);
    bottom = eye_bottom[lane][index] + share * (eye_bottom[lane][index + 1] - eye_bottom[lane][index]);
  endfunction

  // Error of one decision of the worst pattern at every grid time within
  // half a UI of the centre, with the slicer's threshold at trim row row,
  // jitter-weighted and capped at one half
  function automatic void error_curve(input int lane, input int side, input int row);
    real taps [JITTER_TAPS];
    real weight [JITTER_TAPS];
    real total;
    real level;
    real scale;
    real top;
    real bottom;
    real error;
    total = 0.0;
    for (int k = 0; k < JITTER_TAPS; k++) begin
      taps[k] = (-4.0 + 0.25 * k) * jitter_ps;
      weight[k] = $exp(-0.5 * (-4.0 + 0.25 * k) * (-4.0 + 0.25 * k));
      total += weight[k];
    end
    level = threshold[lane][side][row];
    scale = noise_mv * 1.4142135623730951;
    for (int i = 0; i < eye_rows[lane]; i++) begin
      if (eye_first_ps[lane] + (i - 1) * eye_step_ps[lane] > 0.5 * ui_ps
          || eye_first_ps[lane] + (i + 1) * eye_step_ps[lane] < -0.5 * ui_ps) begin
        log_error[lane][side][i] = LOG_ZERO;
        continue;
      end
      error = 0.0;
      for (int k = 0; k < JITTER_TAPS; k++) begin
        contour_at(lane, eye_first_ps[lane] + i * eye_step_ps[lane] + taps[k], top, bottom);
        error += 0.25 * (erfc((top - level - sensitivity_mv) / scale)
                         + erfc((level - bottom - sensitivity_mv) / scale)) * weight[k] / total;
      end
      if (error > 0.5) error = 0.5;
      log_error[lane][side][i] = error < ERROR_FLOOR ? LOG_ZERO : $ln(error);
    end
    error_row[lane][side] = row;
    asked_ps[lane][side] = 1e30;
  endfunction

  // Error of one decision at a sampling offset from the eye centre (ps,
  // folded here), side 0 for slicer A and 1 for B. The curve is worked out
  // again only when the trim row differs from the one it was made for.
  function automatic real slicer_error(input int lane, input int side, input int row, input real offset_ps);
    real folded;
    real place;
    real share;
    real value;
    int  index;
    if (error_row[lane][side] != row) error_curve(lane, side, row);
    if (offset_ps == asked_ps[lane][side]) return answer[lane][side];
    asked_ps[lane][side] = offset_ps;
    answer[lane][side] = 0.0;
    folded = offset_ps - ui_ps * $floor(offset_ps / ui_ps + 0.5);
    place = (folded - eye_first_ps[lane]) / eye_step_ps[lane];
    index = int'($floor(place));
    if (index < 0 || index >= eye_rows[lane] - 1) begin
      problem($sformatf("lane %0d: offset %0.1f ps lies beyond the eye contour", lane, folded));
      answer[lane][side] = 0.5;
      return 0.5;
    end
    if (log_error[lane][side][index] == LOG_ZERO && log_error[lane][side][index + 1] == LOG_ZERO) return 0.0;
    share = place - index;
    value = $exp(log_error[lane][side][index]
                 + share * (log_error[lane][side][index + 1] - log_error[lane][side][index]));
    answer[lane][side] = value < ERROR_FLOOR ? 0.0 : value;
    return answer[lane][side];
  endfunction

endpackage
