// Reads ngspice wrdata records and prints the measure_pkg results as name = number lines.
module wrdata_measure;
  import measure_pkg::*;

  string mode;
  string prefix;

  // The readers fill these, because Icarus crashes on dynamic arrays passed out through task ports
  // and on queues local to a task.
  real fields[$];     // numbers of the line just split
  real data[$];       // wrdata table, row by row
  int data_width;     // columns of data
  real record[];      // y column of a uniform record
  real record_step;
  real record_first_time;
  real list[$];       // numbers of a comma-separated plusarg

  // NUMBER PARSING
  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Accepts an optional sign, digits with an optional point, and an optional exponent.
  function automatic bit is_number(input string text);
    int i = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;
    if (text.len() == 0) return 0;
    if (text[i] == "+" || text[i] == "-") i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      mantissa_digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  // Splits a line at white space into fields, and gives -1 if any field is not a number.
  task automatic split_numbers(input string line, output int count);
    string field;
    int start = -1;
    fields.delete();
    count = 0;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) begin
          field = line.substr(start, i - 1);
          if (!is_number(field)) begin
            count = -1;
            return;
          end
          fields.push_back(field.atoreal());
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
    count = fields.size();
  endtask

  // PLUSARGS
  function automatic string required_text(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "missing +%s=", name);
    return text;
  endfunction

  function automatic real required_number(input string name);
    string text;
    text = required_text(name);
    if (!is_number(text)) $fatal(1, "+%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // A comma-separated list of numbers, in the order given.
  task automatic number_list(input string name);
    string text;
    string field;
    int start = 0;
    list.delete();
    text = required_text(name);
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == ",") begin
        if (i > start) field = text.substr(start, i - 1);
        else field = "";
        if (!is_number(field)) $fatal(1, "+%s= holds '%s', which is not a number", name, field);
        list.push_back(field.atoreal());
        start = i + 1;
      end
    end
  endtask

  // WRDATA READER
  // Every line must hold the same count of numbers, and blank lines are skipped.
  task automatic read_columns(input string path, input int columns);
    int fd;
    int count;
    int line_number = 0;
    string line;
    data.delete();
    data_width = -1;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      line_number++;
      split_numbers(line, count);
      if (count < 0) $fatal(1, "%s line %0d is not a row of numbers", path, line_number);
      if (count == 0) continue;
      if (data_width < 0) data_width = count;
      if (count != data_width)
        $fatal(1, "%s line %0d has %0d columns, the first row has %0d", path, line_number, count, data_width);
      foreach (fields[i]) data.push_back(fields[i]);
    end
    $fclose(fd);
    if (data.size() == 0) $fatal(1, "%s holds no data", path);
    if (data_width < columns) $fatal(1, "%s has %0d columns, %0d are needed", path, data_width, columns);
  endtask

  // Transient records must come from linearize, so the step is checked against a uniform grid.
  task automatic read_uniform(input string path);
    int rows;
    real grid_error;
    read_columns(path, 2);
    rows = data.size() / data_width;
    if (rows < 4) $fatal(1, "%s holds %0d samples, too few for a transient record", path, rows);
    record_first_time = data[0];
    record_step = (data[(rows - 1) * data_width] - record_first_time) / (rows - 1);
    if (record_step <= 0.0) $fatal(1, "%s has a time axis that does not rise", path);
    record = new[rows];
    for (int i = 0; i < rows; i++) begin
      grid_error = data[i * data_width] - (record_first_time + i * record_step);
      if (grid_error ** 2 > (0.01 * record_step) ** 2)
        $fatal(1, "%s is not uniformly sampled near t = %g (linearize before wrdata)", path, data[i * data_width]);
      record[i] = data[i * data_width + 1];
    end
  endtask

  task automatic check(input int status, input string what);
    if (status != MEASURE_OK) $fatal(1, "%s: %s", what, status_text(status));
  endtask

  // MODES
  real freq[];
  real gain_db[];
  real tones[];
  real input_amplitudes[];
  real output_amplitudes[];

  task automatic run_f3db();
    string path;
    string form;
    int rows;
    real f3db;
    real magnitude;
    int status;
    path = required_text("file");
    if (!$value$plusargs("form=%s", form)) form = "db";
    if (form != "db" && form != "complex") $fatal(1, "+form=%s must be db or complex", form);
    read_columns(path, form == "db" ? 2 : 3);
    rows = data.size() / data_width;
    freq = new[rows];
    gain_db = new[rows];
    for (int i = 0; i < rows; i++) begin
      freq[i] = data[i * data_width];
      if (form == "db") begin
        gain_db[i] = data[i * data_width + 1];
      end else begin
        magnitude = $sqrt(data[i * data_width + 1] ** 2 + data[i * data_width + 2] ** 2);
        if (magnitude <= 0.0) $fatal(1, "%s has zero gain at %g Hz", path, freq[i]);
        gain_db[i] = 20.0 * $log10(magnitude);
      end
    end
    find_f3db(freq, gain_db, f3db, status);
    check(status, path);
    $display("%sf3db_hz = %.6e", prefix, f3db);
  endtask

  task automatic run_twotone();
    real amplitude_f1;
    real amplitude_f2;
    real amplitude_low;
    real amplitude_high;
    real iip3;
    real fundamental_db;
    int status;
    read_uniform(required_text("file"));
    two_tone(record, record_step, record_first_time, required_number("start"), required_number("window"),
             required_number("f1"), required_number("f2"), required_number("level"),
             amplitude_f1, amplitude_f2, amplitude_low, amplitude_high, iip3, status);
    check(status, "two-tone");
    fundamental_db = 10.0 * $log10(amplitude_f1 * amplitude_f2);
    $display("%siip3_dbvrms = %.4f", prefix, iip3);
    $display("%sim3_low_dbc = %.4f", prefix, 20.0 * $log10(amplitude_low) - fundamental_db);
    $display("%sim3_high_dbc = %.4f", prefix, 20.0 * $log10(amplitude_high) - fundamental_db);
  endtask

  task automatic run_tones();
    real start_time;
    real window;
    real amplitude;
    real f3db;
    string input_path;
    int status;
    number_list("tones");
    tones = new[list.size()];
    foreach (list[i]) tones[i] = list[i];
    start_time = required_number("start");
    window = required_number("window");

    read_uniform(required_text("file"));
    check(tone_status(record.size(), record_step, record_first_time, start_time, window, tones), "output tones");
    output_amplitudes = new[tones.size()];
    foreach (tones[i])
      output_amplitudes[i] = amplitude_at(record, record_step, record_first_time, start_time, window, tones[i]);

    input_amplitudes = new[tones.size()];
    if ($value$plusargs("infile=%s", input_path)) begin
      read_uniform(input_path);
      check(tone_status(record.size(), record_step, record_first_time, start_time, window, tones), "input tones");
      foreach (tones[i])
        input_amplitudes[i] = amplitude_at(record, record_step, record_first_time, start_time, window, tones[i]);
    end else begin
      amplitude = required_number("inamp");
      foreach (tones[i]) input_amplitudes[i] = amplitude;
    end

    multitone_f3db(tones, input_amplitudes, output_amplitudes, f3db, status);
    check(status, "multitone cutoff");
    $display("%sgain_ref_db = %.4f", prefix, 20.0 * $log10(output_amplitudes[0] / input_amplitudes[0]));
    $display("%sf3db_hz = %.6e", prefix, f3db);
  endtask

  initial begin
    if (!$value$plusargs("prefix=%s", prefix)) prefix = "";
    mode = required_text("mode");
    if (mode == "f3db") run_f3db();
    else if (mode == "twotone") run_twotone();
    else if (mode == "tones") run_tones();
    else $fatal(1, "+mode=%s must be f3db, twotone or tones", mode);
    $finish(0);
  end

endmodule
