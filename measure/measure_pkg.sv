// Frequency-response and two-tone measurements shared by the benches and the tester.
package measure_pkg;

  // STATUS CODES
  localparam int MEASURE_OK = 0;
  localparam int MEASURE_TOO_SHORT = 1;   // fewer points or samples than the measurement needs
  localparam int MEASURE_NO_CROSSING = 2; // the gain never falls 3 dB below the reference
  localparam int MEASURE_BAD_AXIS = 3;    // frequencies not positive and rising
  localparam int MEASURE_BAD_WINDOW = 4;  // window outside the record or not whole periods
  localparam int MEASURE_NO_SIGNAL = 5;   // a tone or product too small to measure

  localparam real PI = 3.14159265358979323846;

  function automatic string status_text(input int status);
    case (status)
      MEASURE_OK: return "ok";
      MEASURE_TOO_SHORT: return "too few points";
      MEASURE_NO_CROSSING: return "gain never falls 3 dB below its low-frequency value";
      MEASURE_BAD_AXIS: return "frequencies must be positive and rising";
      MEASURE_BAD_WINDOW: return "window is outside the record or does not hold whole periods";
      MEASURE_NO_SIGNAL: return "a tone or IM3 product is too small to measure";
      default: return "unknown status";
    endcase
  endfunction

  // -3 DB FINDER
  // The reference is the gain at the lowest frequency, and the crossing is interpolated in log frequency.
  task automatic find_f3db(input real freq[], input real gain_db[], output real f3db, output int status);
    real target;
    real fraction;
    real log_low;
    real log_high;
    f3db = 0.0;
    if (freq.size() < 2 || gain_db.size() != freq.size()) begin
      status = MEASURE_TOO_SHORT;
      return;
    end
    for (int i = 0; i < freq.size(); i++) begin
      if (freq[i] <= 0.0 || (i > 0 && freq[i] <= freq[i - 1])) begin
        status = MEASURE_BAD_AXIS;
        return;
      end
    end

    target = gain_db[0] - 3.0;
    for (int i = 1; i < freq.size(); i++) begin
      if (gain_db[i] <= target) begin
        fraction = (target - gain_db[i - 1]) / (gain_db[i] - gain_db[i - 1]);
        log_low = $log10(freq[i - 1]);
        log_high = $log10(freq[i]);
        f3db = 10.0 ** (log_low + fraction * (log_high - log_low));
        status = MEASURE_OK;
        return;
      end
    end
    status = MEASURE_NO_CROSSING;
  endtask

  // WINDOW CHECKS
  function automatic bit whole_periods(input real frequency, input real window);
    real cycles;
    cycles = frequency * window;
    return cycles >= 1.0 && (cycles - $floor(cycles + 0.5)) ** 2 < 1.0e-6;
  endfunction

  // First sample of the window, and its sample count, or a count of 0 when it does not fit the record.
  function automatic int window_first(input real time_step, input real first_time, input real start_time);
    return $rtoi($floor((start_time - first_time) / time_step + 0.5));
  endfunction

  function automatic int window_count(input int record_length, input real time_step, input real first_time,
                                      input real start_time, input real window);
    int first;
    int count;
    if (time_step <= 0.0) return 0;
    first = window_first(time_step, first_time, start_time);
    count = $rtoi($floor(window / time_step + 0.5));
    if (first < 0 || count < 4 || first + count > record_length
        || (count * time_step - window) ** 2 > (0.01 * time_step) ** 2)
      return 0;
    return count;
  endfunction

  // AMPLITUDE AT ONE FREQUENCY
  // Single-bin DFT over the window, giving the peak amplitude of the component at frequency.
  function automatic real tone_amplitude(input real samples[], input real time_step, input int first,
                                         input int count, input real frequency);
    real in_phase = 0.0;
    real quadrature = 0.0;
    real phase;
    for (int n = 0; n < count; n++) begin
      phase = 2.0 * PI * frequency * n * time_step;
      in_phase += samples[first + n] * $cos(phase);
      quadrature -= samples[first + n] * $sin(phase);
    end
    return 2.0 / count * $sqrt(in_phase ** 2 + quadrature ** 2);
  endfunction

  // WINDOW AND TONE CHECK
  // Every tone must fit whole periods in the window and stay below half the sample rate.
  function automatic int tone_status(input int record_length, input real time_step, input real first_time,
                                     input real start_time, input real window, input real tones[]);
    if (tones.size() == 0) return MEASURE_TOO_SHORT;
    if (window_count(record_length, time_step, first_time, start_time, window) == 0) return MEASURE_BAD_WINDOW;
    foreach (tones[i])
      if (tones[i] <= 0.0 || !whole_periods(tones[i], window) || tones[i] >= 0.5 / time_step)
        return MEASURE_BAD_WINDOW;
    return MEASURE_OK;
  endfunction

  // AMPLITUDE AT A TONE OF A RECORD
  // Call tone_status first, since a window that does not fit gives 0 here.
  function automatic real amplitude_at(input real samples[], input real time_step, input real first_time,
                                       input real start_time, input real window, input real frequency);
    int count;
    count = window_count(samples.size(), time_step, first_time, start_time, window);
    if (count == 0) return 0.0;
    return tone_amplitude(samples, time_step, window_first(time_step, first_time, start_time), count, frequency);
  endfunction

  // CUTOFF FROM A MULTITONE RECORD
  // Tones must be given in rising order, and the gain is output amplitude over input amplitude per tone.
  task automatic multitone_f3db(input real tones[], input real input_amplitudes[], input real output_amplitudes[],
                                output real f3db, output int status);
    real gain_db[];
    f3db = 0.0;
    if (tones.size() < 2 || input_amplitudes.size() != tones.size()
        || output_amplitudes.size() != tones.size()) begin
      status = MEASURE_TOO_SHORT;
      return;
    end
    gain_db = new[tones.size()];
    foreach (tones[i]) begin
      if (input_amplitudes[i] <= 0.0 || output_amplitudes[i] <= 0.0) begin
        status = MEASURE_NO_SIGNAL;
        return;
      end
      gain_db[i] = 20.0 * $log10(output_amplitudes[i] / input_amplitudes[i]);
    end
    find_f3db(tones, gain_db, f3db, status);
  endtask

  // TWO-TONE EXTRACTOR
  // Amplitudes are V peak at f1, f2, 2f1-f2 (low) and 2f2-f1 (high). The input level is dBVrms per tone,
  // and the worse IM3 product sets the IIP3 against the mean of the two output tones in dB.
  task automatic two_tone(input real samples[], input real time_step, input real first_time,
                          input real start_time, input real window, input real f1, input real f2,
                          input real input_dbvrms, output real amplitude_f1, output real amplitude_f2,
                          output real amplitude_low, output real amplitude_high, output real iip3_dbvrms,
                          output int status);
    real tones[];
    real fundamental_db;
    real im3_db;
    amplitude_f1 = 0.0;
    amplitude_f2 = 0.0;
    amplitude_low = 0.0;
    amplitude_high = 0.0;
    iip3_dbvrms = 0.0;
    if (f1 <= 0.0 || f2 <= 0.0 || f1 == f2) begin
      status = MEASURE_BAD_WINDOW;
      return;
    end
    tones = new[4];
    tones[0] = f1;
    tones[1] = f2;
    tones[2] = 2.0 * f1 - f2;
    tones[3] = 2.0 * f2 - f1;
    status = tone_status(samples.size(), time_step, first_time, start_time, window, tones);
    if (status != MEASURE_OK) return;

    amplitude_f1 = amplitude_at(samples, time_step, first_time, start_time, window, tones[0]);
    amplitude_f2 = amplitude_at(samples, time_step, first_time, start_time, window, tones[1]);
    amplitude_low = amplitude_at(samples, time_step, first_time, start_time, window, tones[2]);
    amplitude_high = amplitude_at(samples, time_step, first_time, start_time, window, tones[3]);
    // A product below -140 dBc is rounding noise of the record, so it is taken as not found.
    if (amplitude_f1 <= 0.0 || amplitude_f2 <= 0.0
        || amplitude_low < 1.0e-7 * amplitude_f1 || amplitude_high < 1.0e-7 * amplitude_f1) begin
      status = MEASURE_NO_SIGNAL;
      return;
    end

    fundamental_db = 10.0 * $log10(amplitude_f1 * amplitude_f2);
    im3_db = 20.0 * $log10(amplitude_low > amplitude_high ? amplitude_low : amplitude_high);
    iip3_dbvrms = input_dbvrms + (fundamental_db - im3_db) / 2.0;
  endtask

endpackage
