// =============================================================================
// tb_tables.sv               Response tables of the lane stand-ins
// =============================================================================

package tb_tables;

  localparam int LANES = 16;
  localparam int CODES = 256;
  localparam int DCDS  = 16;
  localparam int TRIMS = 127;

  // ---------------------------------------------------------------------------
  // Tables in force, per lane
  // ---------------------------------------------------------------------------

  real delay_ps  [LANES][CODES];
  real offset_ps [LANES][CODES];
  real error_a   [LANES][CODES];
  real error_b   [LANES][CODES][DCDS];
  real shift_ps  [LANES][DCDS];
  real ones_a    [LANES][TRIMS];
  real ones_b    [LANES][TRIMS];
  real ui_ps = 125.0;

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
    file = open_table(path);
    if (file == 0) return;
    row = 0;
    while (next_line(file)) begin
      if ($sscanf(line, "%d %f %f", code, a, b) != 3 || code != row - 63 || row >= TRIMS
          || !(a >= 0.0 && a <= 1.0) || !(b >= 0.0 && b <= 1.0)) begin
        problem($sformatf("%s: row %0d is garbled", path, row));
        $fclose(file);
        return;
      end
      ones_a[lane][row] = a;
      ones_b[lane][row] = b;
      row++;
    end
    $fclose(file);
    if (row != TRIMS) problem($sformatf("%s: %0d rows, expected %0d", path, row, TRIMS));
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
    end
    $fclose(file);
    if (bits == 0 || (every_bit && bits != LANES))
      problem($sformatf("%s: %0d bits, expected %0d", path, bits, every_bit ? LANES : 1));
    set_name = name;
    set_temp_c = temp;
    for (int k = 0; k < LANES; k++) set_bits[k] = seen[k];
    ui_ps = ui;
    loaded = problems == at_start;
    return problems - at_start;
  endfunction

endpackage
