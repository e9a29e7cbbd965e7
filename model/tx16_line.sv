`timescale 1ps/1fs

module tx16_line (
  input  logic [14:0] post_en,
  input  logic        launch,
  input  logic        line_bit,
  input  real         launch_ps,
  input  real         nominal_ps,
  input  logic        eye_clear,
  input  logic        eye_enable,
  input  int          sample_phase,
  output int          eye_bits,
  output real         eye_height_mv,
  output real         eye_width_ui,
  output int          eye_phase,
  output logic        rx_bit,
  output logic        rx_strobe
);

  import tx16_params::*;

  localparam int PHASES = 128;
  localparam int SPAN = 2 * PHASES;
  localparam longint HISTORY = 512;

  int  ffe_code;
  real ui_ps;
  real center_ps[FFE_CODES];
  longint lag;

  bit     level[HISTORY];
  real    launched_ps[HISTORY];
  real    grid_ps[HISTORY];
  longint launched;
  longint decided;

  real ones_low[SPAN];
  real zeros_high[SPAN];
  real wave_mv[SPAN];
  int  ones, zeros;

  initial begin
    launched = 0;
    decided = 0;
    rx_bit = 1'b0;
    rx_strobe = 1'b0;
    clear();
    wait (loaded);
    ui_ps = period_ps / 2.0;
    for (int code = 0; code < FFE_CODES; code++) begin
      center_ps[code] = crossing_ps(code) + ui_ps / 2.0;
      if (step_end_ps(code) + 2.0 * ui_ps > (HISTORY - 8) * ui_ps)
        $fatal(1, "line: step of FFE code %0d is longer than the bit history", code);
    end
    lag = 4;
    for (int code = 0; code < FFE_CODES; code++)
      while (lag * ui_ps < center_ps[code] + 2.0 * ui_ps + (odd_skew_ps < 0 ? -odd_skew_ps : odd_skew_ps))
        lag++;
  end

  // FFE code from the thermometer enables
  always @* begin
    ffe_code = 0;
    for (int unit = 0; unit < 15; unit++) ffe_code += int'(post_en[unit]);
  end

  // first pass of the step through its midpoint, from the launching edge
  function automatic real crossing_ps(int code);
    real middle, below, above;
    middle = (step_mv[code][0] + step_mv[code][step_count[code] - 1]) / 2.0;
    for (int index = 1; index < step_count[code]; index++) begin
      below = step_mv[code][index - 1];
      above = step_mv[code][index];
      if (below < middle && above >= middle)
        return step_start_ps + (index - 1 + (middle - below) / (above - below)) * step_dt_ps;
    end
    $fatal(1, "line: step of FFE code %0d does not rise through its midpoint", code);
    return 0.0;
  endfunction

  // v(t) = s(0) + sum over bits of (b_n - b_n-1) (s(t - t_n) - s(0)), at the sample times of
  // one bit over a range of phases; every bit older than the step at the first phase has
  // settled, so those terms add up to (s(last) - s(0)) times the newest of them
  function automatic void far_end_mv(longint bit_index, int first_phase, int last_phase);
    real start_mv, settled_mv, end_ps, first_ps, last_ps, age, position, increment;
    longint index;
    int slot, sample;
    bit previous;
    start_mv = step_mv[ffe_code][0];
    settled_mv = step_mv[ffe_code][step_count[ffe_code] - 1];
    end_ps = step_end_ps(ffe_code);
    increment = ui_ps / PHASES / step_dt_ps;
    first_ps = sample_time_ps(bit_index, first_phase);
    last_ps = sample_time_ps(bit_index, last_phase);
    for (int phase = first_phase; phase <= last_phase; phase++) wave_mv[phase] = start_mv;

    for (index = launched - 1; index >= 0 && index > launched - HISTORY; index--) begin
      slot = int'(index % HISTORY);
      if (launched_ps[slot] >= last_ps - step_start_ps) continue;
      if (launched_ps[slot] <= first_ps - end_ps) begin
        if (level[slot])
          for (int phase = first_phase; phase <= last_phase; phase++) wave_mv[phase] += settled_mv - start_mv;
        break;
      end
      previous = index > 0 ? level[int'((index - 1) % HISTORY)] : 1'b0;
      if (level[slot] == previous) continue;

      position = (first_ps - launched_ps[slot] - step_start_ps) / step_dt_ps;
      for (int phase = first_phase; phase <= last_phase; phase++) begin
        if (position >= step_count[ffe_code] - 1) begin
          wave_mv[phase] += level[slot] ? settled_mv - start_mv : start_mv - settled_mv;
        end else if (position > 0.0) begin
          sample = $rtoi(position);
          age = step_mv[ffe_code][sample] - start_mv
                + (position - sample) * (step_mv[ffe_code][sample + 1] - step_mv[ffe_code][sample]);
          wave_mv[phase] += level[slot] ? age : -age;
        end
        position += increment;
      end
    end
  endfunction

  function automatic void clear();
    for (int phase = 0; phase < SPAN; phase++) begin
      ones_low[phase] = 1e30;
      zeros_high[phase] = -1e30;
    end
    ones = 0;
    zeros = 0;
    eye_bits = 0;
    eye_height_mv = 0.0;
    eye_width_ui = 0.0;
    eye_phase = PHASES;
  endfunction

  function automatic real sample_time_ps(longint bit_index, int phase);
    return grid_ps[int'(bit_index % HISTORY)] + center_ps[ffe_code] + (phase - PHASES) * ui_ps / PHASES;
  endfunction

  always @(posedge eye_clear) clear();

  // launched bits, each decided once every bit that reaches its samples is out
  always @(launch) begin
    automatic int slot = int'(launched % HISTORY);
    level[slot] = line_bit;
    launched_ps[slot] = launch_ps;
    grid_ps[slot] = nominal_ps;
    launched++;
    while (decided + lag < launched) begin
      decide(decided);
      decided++;
    end
  end

  function automatic void decide(longint bit_index);
    bit one;
    one = level[int'(bit_index % HISTORY)];
    if (eye_enable) far_end_mv(bit_index, 0, SPAN - 1);
    else far_end_mv(bit_index, sample_phase, sample_phase);
    rx_bit = wave_mv[sample_phase] > 0.0;
    rx_strobe = !rx_strobe;
    if (!eye_enable) return;

    for (int phase = 0; phase < SPAN; phase++) begin
      if (one && wave_mv[phase] < ones_low[phase]) ones_low[phase] = wave_mv[phase];
      if (!one && wave_mv[phase] > zeros_high[phase]) zeros_high[phase] = wave_mv[phase];
    end
    if (one) ones++;
    else zeros++;
    eye_bits++;
    if (ones > 0 && zeros > 0) measure();
  endfunction

  // height: largest opening over the phases; width: the open span around it,
  // its edges interpolated where the worse margin crosses zero
  function automatic void measure();
    real best_opening, margin[SPAN];
    real start, stop;
    int best, left, right;
    best = 0;
    best_opening = -1e30;
    for (int phase = 0; phase < SPAN; phase++) begin
      margin[phase] = ones_low[phase] < -zeros_high[phase] ? ones_low[phase] : -zeros_high[phase];
      if (ones_low[phase] - zeros_high[phase] > best_opening) begin
        best_opening = ones_low[phase] - zeros_high[phase];
        best = phase;
      end
    end
    eye_height_mv = best_opening;
    eye_phase = best;
    eye_width_ui = 0.0;
    if (margin[best] <= 0.0) return;
    left = best;
    while (left > 0 && margin[left - 1] > 0.0) left--;
    right = best;
    while (right < SPAN - 1 && margin[right + 1] > 0.0) right++;
    start = left > 0 ? left - margin[left] / (margin[left] - margin[left - 1]) : 0.0;
    stop = right < SPAN - 1 ? right + margin[right] / (margin[right] - margin[right + 1]) : SPAN - 1;
    eye_width_ui = (stop - start) / PHASES;
  endfunction

endmodule
