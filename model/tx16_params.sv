`timescale 1ps/1fs

package tx16_params;

  localparam int COLUMNS = 16;
  localparam int CODES = 64;
  localparam int FFE_CODES = 16;
  localparam int STEP_SAMPLES = 8192;

  real vdd;
  real period_ps;
  real dcc_tau_ns;
  real detector_tau_ns;
  real short_ratio;
  real cmp_offset_mv;
  real cmp_trim_step_mv;
  real cmp_delay_ps;
  real div_min_duty_pct;
  real div_max_duty_pct;
  real step_dt_ps;
  real step_start_ps;
  real odd_skew_ps;

  int  dcc_columns;
  real dcc_input[COLUMNS];
  bit  dcc_known[COLUMNS][CODES];
  real dcc_duty[COLUMNS][CODES];
  real dcc_detector[COLUMNS][CODES];

  int  step_count[FFE_CODES];
  real step_mv[FFE_CODES][STEP_SAMPLES];

  bit  loaded;
  bit  seen[string];

  string file_name;
  int    line_number;

  // parsing

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic void split(string line, ref string field[$]);
    int start;
    field.delete();
    start = -1;
    for (int index = 0; index <= line.len(); index++) begin
      if (index == line.len() || is_space(line[index]) || line[index] == "#") begin
        if (start >= 0) field.push_back(line.substr(start, index - 1));
        start = -1;
        if (index < line.len() && line[index] == "#") break;
      end else if (start < 0) begin
        start = index;
      end
    end
  endfunction

  function automatic bit is_integer(string text);
    int index;
    index = (text.len() > 0 && (text[0] == "-" || text[0] == "+")) ? 1 : 0;
    if (index >= text.len()) return 0;
    for (; index < text.len(); index++)
      if (!is_digit(text[index])) return 0;
    return 1;
  endfunction

  function automatic bit is_number(string text);
    int index, digits;
    index = 0;
    digits = 0;
    if (index < text.len() && (text[index] == "-" || text[index] == "+")) index++;
    while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
    end
    if (digits == 0) return 0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "-" || text[index] == "+")) index++;
      digits = 0;
      while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
      if (digits == 0) return 0;
    end
    return index == text.len();
  endfunction

  function automatic void garbled(string reason);
    if (line_number > 0) $fatal(1, "params: %s line %0d: %s", file_name, line_number, reason);
    $fatal(1, "params: %s: %s", file_name, reason);
  endfunction

  function automatic real number(string text);
    if (!is_number(text)) garbled({"not a number: ", text});
    return text.atoreal();
  endfunction

  function automatic int whole(string text);
    if (!is_integer(text)) garbled({"not an integer: ", text});
    return text.atoi();
  endfunction

  function automatic void expect_fields(string field[$], int count);
    if (field.size() != count)
      garbled($sformatf("%s takes %0d values, found %0d", field[0], count - 1, field.size() - 1));
  endfunction

  // loading

  task automatic load(string name);
    int handle;
    string line, key;
    string field[$];
    int column, code, count;

    file_name = name;
    line_number = 0;
    handle = $fopen(name, "r");
    if (handle == 0) $fatal(1, "params: cannot open %s", name);
    seen.delete();
    dcc_columns = 0;
    for (column = 0; column < COLUMNS; column++)
      for (code = 0; code < CODES; code++) dcc_known[column][code] = 0;
    for (code = 0; code < FFE_CODES; code++) step_count[code] = 0;

    while ($fgets(line, handle) > 0) begin
      line_number++;
      split(line, field);
      if (field.size() == 0) continue;
      key = field[0];

      case (key)
        "dcc_input": begin
          expect_fields(field, 3);
          column = whole(field[1]);
          if (column < 0 || column >= COLUMNS) garbled($sformatf("column %0d out of range", column));
          if (seen.exists($sformatf("dcc_input %0d", column))) garbled("column given twice");
          seen[$sformatf("dcc_input %0d", column)] = 1;
          dcc_input[column] = number(field[2]);
          if (column + 1 > dcc_columns) dcc_columns = column + 1;
        end

        "dcc": begin
          expect_fields(field, 5);
          column = whole(field[1]);
          code = whole(field[2]);
          if (column < 0 || column >= COLUMNS) garbled($sformatf("column %0d out of range", column));
          if (code < 0 || code >= CODES) garbled($sformatf("code %0d out of range", code));
          if (dcc_known[column][code]) garbled("entry given twice");
          dcc_duty[column][code] = number(field[3]);
          dcc_detector[column][code] = number(field[4]);
          if (dcc_duty[column][code] <= 0 || dcc_duty[column][code] >= 100) garbled("duty outside 0 to 100 %");
          dcc_known[column][code] = 1;
        end

        "step": begin
          if (field.size() < 3) garbled("step needs a code and a count");
          code = whole(field[1]);
          count = whole(field[2]);
          if (code < 0 || code >= FFE_CODES) garbled($sformatf("FFE code %0d out of range", code));
          if (count < 2 || count > STEP_SAMPLES) garbled($sformatf("step count %0d out of range", count));
          if (step_count[code] != 0) garbled("step given twice");
          expect_fields(field, count + 3);
          for (int index = 0; index < count; index++) step_mv[code][index] = number(field[index + 3]);
          step_count[code] = count;
        end

        "vdd", "period_ps", "dcc_tau_ns", "detector_tau_ns", "short_ratio", "cmp_offset_mv",
        "cmp_trim_step_mv", "cmp_delay_ps", "div_min_duty_pct", "div_max_duty_pct",
        "step_dt_ps", "step_start_ps", "odd_skew_ps": begin
          expect_fields(field, 2);
          if (seen.exists(key)) garbled({key, " given twice"});
          seen[key] = 1;
          case (key)
            "vdd":              vdd = number(field[1]);
            "period_ps":        period_ps = number(field[1]);
            "dcc_tau_ns":       dcc_tau_ns = number(field[1]);
            "detector_tau_ns":  detector_tau_ns = number(field[1]);
            "short_ratio":      short_ratio = number(field[1]);
            "cmp_offset_mv":    cmp_offset_mv = number(field[1]);
            "cmp_trim_step_mv": cmp_trim_step_mv = number(field[1]);
            "cmp_delay_ps":     cmp_delay_ps = number(field[1]);
            "div_min_duty_pct": div_min_duty_pct = number(field[1]);
            "div_max_duty_pct": div_max_duty_pct = number(field[1]);
            "step_dt_ps":       step_dt_ps = number(field[1]);
            "step_start_ps":    step_start_ps = number(field[1]);
            default:            odd_skew_ps = number(field[1]);
          endcase
        end

        default: garbled({"unknown key ", key});
      endcase
    end
    $fclose(handle);
    check();
    loaded = 1;
  endtask

  localparam string SCALARS[13] = '{"vdd", "period_ps", "dcc_tau_ns", "detector_tau_ns",
    "short_ratio", "cmp_offset_mv", "cmp_trim_step_mv", "cmp_delay_ps", "div_min_duty_pct",
    "div_max_duty_pct", "step_dt_ps", "step_start_ps", "odd_skew_ps"};

  task automatic check();
    line_number = 0;
    foreach (SCALARS[index])
      if (!seen.exists(SCALARS[index])) garbled({"no ", SCALARS[index]});
    if (dcc_columns == 0) garbled("no dcc_input");
    for (int column = 0; column < dcc_columns; column++) begin
      if (!seen.exists($sformatf("dcc_input %0d", column))) garbled($sformatf("no dcc_input %0d", column));
      if (column > 0 && dcc_input[column] <= dcc_input[column - 1]) garbled("dcc_input columns not ascending");
    end
    for (int column = dcc_columns; column < COLUMNS; column++)
      for (int code = 0; code < CODES; code++)
        if (dcc_known[column][code]) garbled($sformatf("dcc entry in unknown column %0d", column));
    for (int code = 0; code < FFE_CODES; code++)
      if (step_count[code] == 0) garbled($sformatf("no step for FFE code %0d", code));
    if (period_ps <= 0 || step_dt_ps <= 0 || dcc_tau_ns <= 0 || detector_tau_ns <= 0)
      garbled("period, step spacing and time constants must be positive");
    if (div_min_duty_pct >= div_max_duty_pct) garbled("div_min_duty_pct not below div_max_duty_pct");
  endtask

  // table look-up

  // between two input columns the entries are interpolated, never beyond them; on a gap
  // missing_pct names the column that lacks the code
  function automatic bit dcc_lookup(int code, real input_pct, output real duty, output real detector,
                                    output real missing_pct);
    real fraction;
    duty = 0;
    detector = 0;
    missing_pct = input_pct;
    for (int column = 0; column < dcc_columns; column++) begin
      if (input_pct > dcc_input[column] - 1e-9 && input_pct < dcc_input[column] + 1e-9) begin
        missing_pct = dcc_input[column];
        if (!dcc_known[column][code]) return 0;
        duty = dcc_duty[column][code];
        detector = dcc_detector[column][code];
        return 1;
      end
      if (column + 1 < dcc_columns && input_pct > dcc_input[column] && input_pct < dcc_input[column + 1]) begin
        missing_pct = dcc_input[column];
        if (!dcc_known[column][code]) return 0;
        missing_pct = dcc_input[column + 1];
        if (!dcc_known[column + 1][code]) return 0;
        fraction = (input_pct - dcc_input[column]) / (dcc_input[column + 1] - dcc_input[column]);
        duty = dcc_duty[column][code] + fraction * (dcc_duty[column + 1][code] - dcc_duty[column][code]);
        detector = dcc_detector[column][code]
                   + fraction * (dcc_detector[column + 1][code] - dcc_detector[column][code]);
        return 1;
      end
    end
    missing_pct = input_pct;
    return 0;
  endfunction

  task automatic missing(int code, real input_pct);
    $display("MISSING dcc_code=%0d input_pct=%g", code, input_pct);
    $display("model: stopped on a missing table entry");
    $finish(0);
  endtask

  // step response

  function automatic real step_at(int code, real age_ps);
    real position;
    int index;
    position = (age_ps - step_start_ps) / step_dt_ps;
    if (position <= 0) return step_mv[code][0];
    if (position >= step_count[code] - 1) return step_mv[code][step_count[code] - 1];
    index = $rtoi(position);
    return step_mv[code][index] + (position - index) * (step_mv[code][index + 1] - step_mv[code][index]);
  endfunction

  function automatic real step_end_ps(int code);
    return step_start_ps + (step_count[code] - 1) * step_dt_ps;
  endfunction

endpackage
