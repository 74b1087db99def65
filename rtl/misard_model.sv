// Misard real-number model
`timescale 1ns / 1fs

module misard_model #(
  parameter PARAMETERS = "misard_model.params"
) (
  input  real  inp,
  input  real  inn,
  input  logic en_bias,
  input  logic en_div,
  input  logic en_out,
  output real  outp,
  output real  outn,
  output real  icc
);

  localparam int MAX_POINTS = 16;
  localparam real NEVER = 1.0e30;
  localparam real TIME_TOLERANCE = 1.0e-5;
  localparam real RISE_STEP_NS = 0.02;
  localparam int  FIGURES = 20;

  real sensitivity_ghz [MAX_POINTS];
  real sensitivity_v [MAX_POINTS];
  int  sensitivity_points;
  real delay_ns;
  real swing_v;
  real common_mode_v;
  real free_run_ghz;
  real icc_off_a;
  real icc_bias_a;
  real icc_div_a;
  real icc_out_a;
  real icc_sequencer_a;
  real sleep_level_v;
  real parked_v;
  real parked_common_mode_v;
  real parked_resistor_v;
  real parked_resistor_common_mode_v;
  real parked_delay_ns;
  real parked_tail_ns;
  real parked_rise_ns;
  real settle_bias_ns;
  real settle_div_ns;
  real settle_out_ns;
  logic parameters_read = 1'b0;

  // Accept a plain decimal or exponent number
  function automatic bit numeric(input string text);
    numeric = text.len() > 0;
    for (int index = 0; index < text.len(); index++)
      if (!((text[index] >= "0" && text[index] <= "9") || text[index] == "." || text[index] == "e"
            || text[index] == "E" || text[index] == "+" || text[index] == "-"))
        numeric = 1'b0;
  endfunction

  // Read the parameters of one corner
  // A missing, unknown or garbled line stops the run, because a model with a
  // default in place of a measured figure would pass for the macro.
  initial begin : read_parameters
    int file;
    int fields;
    int index;
    bit [FIGURES - 1:0] seen;
    string line;
    string name;
    string first_text;
    string second_text;
    string extra;
    real value;
    real second;

    sensitivity_points = 0;
    seen = '0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0)
      $fatal(1, "misard_model: cannot open %s", PARAMETERS);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      first_text = "";
      second_text = "";
      fields = $sscanf(line, "%s %s %s %s", name, first_text, second_text, extra);
      if (fields < 2 || !numeric(first_text) || (fields >= 3 && !numeric(second_text)) || fields > 3)
        $fatal(1, "misard_model: unreadable line in %s: %s", PARAMETERS, line);
      void'($sscanf(first_text, "%f", value));
      if (fields == 3)
        void'($sscanf(second_text, "%f", second));
      if (name == "sensitivity" && fields == 3 && sensitivity_points < MAX_POINTS) begin
        sensitivity_ghz[sensitivity_points] = value;
        sensitivity_v[sensitivity_points] = second / 1000.0;
        sensitivity_points = sensitivity_points + 1;
      end else if (fields == 2) begin
        index = -1;
        if (name == "delay_ps") begin
          delay_ns = value / 1000.0;
          index = 0;
        end else if (name == "swing_mv") begin
          swing_v = value / 1000.0;
          index = 1;
        end else if (name == "common_mode_v") begin
          common_mode_v = value;
          index = 2;
        end else if (name == "free_run_ghz") begin
          free_run_ghz = value;
          index = 3;
        end else if (name == "icc_off_ua") begin
          icc_off_a = value * 1.0e-6;
          index = 4;
        end else if (name == "icc_bias_ma") begin
          icc_bias_a = value * 1.0e-3;
          index = 5;
        end else if (name == "icc_div_ma") begin
          icc_div_a = value * 1.0e-3;
          index = 6;
        end else if (name == "icc_out_ma") begin
          icc_out_a = value * 1.0e-3;
          index = 7;
        end else if (name == "settle_bias_ns") begin
          settle_bias_ns = value;
          index = 8;
        end else if (name == "settle_div_ns") begin
          settle_div_ns = value;
          index = 9;
        end else if (name == "settle_out_ns") begin
          settle_out_ns = value;
          index = 10;
        end else if (name == "icc_sequencer_ua") begin
          icc_sequencer_a = value * 1.0e-6;
          index = 11;
        end else if (name == "sleep_level_v") begin
          sleep_level_v = value;
          index = 12;
        end else if (name == "parked_mv") begin
          parked_v = value / 1000.0;
          index = 13;
        end else if (name == "parked_common_mode_v") begin
          parked_common_mode_v = value;
          index = 14;
        end else if (name == "parked_resistor_mv") begin
          parked_resistor_v = value / 1000.0;
          index = 15;
        end else if (name == "parked_resistor_common_mode_v") begin
          parked_resistor_common_mode_v = value;
          index = 16;
        end else if (name == "parked_delay_ns") begin
          parked_delay_ns = value;
          index = 17;
        end else if (name == "parked_tail_ns") begin
          parked_tail_ns = value;
          index = 18;
        end else if (name == "parked_rise_ns") begin
          parked_rise_ns = value;
          index = 19;
        end else
          $fatal(1, "misard_model: unknown parameter in %s: %s", PARAMETERS, line);
        if (seen[index])
          $fatal(1, "misard_model: %s gives %s twice", PARAMETERS, name);
        seen[index] = 1'b1;
      end else
        $fatal(1, "misard_model: unreadable line in %s: %s", PARAMETERS, line);
    end
    $fclose(file);
    if (!(&seen) || sensitivity_points < 2)
      $fatal(1, "misard_model: %s needs %0d figures and two sensitivity points, has %b and %0d",
             PARAMETERS, FIGURES, seen, sensitivity_points);
    if (parked_delay_ns < 0.0 || parked_tail_ns < parked_delay_ns || parked_rise_ns < 0.0)
      $fatal(1, "misard_model: %s must give 0 <= parked_delay_ns <= parked_tail_ns and parked_rise_ns >= 0",
             PARAMETERS);
    for (int point = 1; point < sensitivity_points; point++)
      if (sensitivity_ghz[point] <= sensitivity_ghz[point - 1])
        $fatal(1, "misard_model: sensitivity points of %s must rise in frequency", PARAMETERS);
    parameters_read = 1'b1;
  end

  // Interpolate the sensitivity table
  // The table spans the band over which the transistors were found to divide,
  // and outside it the model never divides and warns. A frequency within 0.1
  // percent of either end counts as the end, because a period measured between
  // two interpolated crossings carries rounding error.
  function automatic real sensitivity_at(input real measured_ghz);
    real frequency_ghz;
    frequency_ghz = measured_ghz;
    if (frequency_ghz < sensitivity_ghz[0] && frequency_ghz > 0.999 * sensitivity_ghz[0])
      frequency_ghz = sensitivity_ghz[0];
    if (frequency_ghz > sensitivity_ghz[sensitivity_points - 1]
        && frequency_ghz < 1.001 * sensitivity_ghz[sensitivity_points - 1])
      frequency_ghz = sensitivity_ghz[sensitivity_points - 1];
    sensitivity_at = NEVER;
    for (int point = 1; point < sensitivity_points; point++)
      if (frequency_ghz >= sensitivity_ghz[point - 1] && frequency_ghz <= sensitivity_ghz[point])
        sensitivity_at = sensitivity_v[point - 1] + (sensitivity_v[point] - sensitivity_v[point - 1])
                         * (frequency_ghz - sensitivity_ghz[point - 1])
                         / (sensitivity_ghz[point] - sensitivity_ghz[point - 1]);
  endfunction

  // Settle each group
  // A group settles a fixed time after it is enabled and supplied by a settled
  // bias. Each rising condition sets a due time and a wake-up, and a wake-up
  // that finds a later due time belongs to an earlier pulse and is ignored.
  // The due time is compared with 10 fs to spare, because the wake-up delay is
  // rounded to the 1 fs time precision.
  logic bias_settled = 1'b0;
  logic div_settled = 1'b0;
  logic out_settled = 1'b0;
  logic bias_wake = 1'b0;
  logic div_wake = 1'b0;
  logic out_wake = 1'b0;
  real  bias_due = NEVER;
  real  div_due = NEVER;
  real  out_due = NEVER;
  wire  div_supplied = en_div === 1'b1 && bias_settled;
  wire  out_supplied = en_out === 1'b1 && bias_settled;

  always @(en_bias) begin
    bias_settled = 1'b0;
    bias_due = NEVER;
    if (en_bias === 1'b1) begin
      bias_due = $realtime + settle_bias_ns;
      bias_wake <= #(settle_bias_ns) !bias_wake;
    end
  end

  always @(bias_wake)
    if (en_bias === 1'b1 && $realtime >= bias_due - TIME_TOLERANCE)
      bias_settled = 1'b1;

  always @(div_supplied) begin
    div_settled = 1'b0;
    div_due = NEVER;
    if (div_supplied) begin
      div_due = $realtime + settle_div_ns;
      div_wake <= #(settle_div_ns) !div_wake;
    end
  end

  always @(div_wake)
    if (div_supplied && $realtime >= div_due - TIME_TOLERANCE)
      div_settled = 1'b1;

  always @(out_supplied) begin
    out_settled = 1'b0;
    out_due = NEVER;
    if (out_supplied) begin
      out_due = $realtime + settle_out_ns;
      out_wake <= #(settle_out_ns) !out_wake;
    end
  end

  always @(out_wake)
    if (out_supplied && $realtime >= out_due - TIME_TOLERANCE)
      out_settled = 1'b1;

  // Track the input's period and amplitude
  // Each zero crossing is placed by linear interpolation between two samples.
  // The period and the amplitude, the largest |inp - inn| over the period, are
  // taken at each rising crossing.
  real   input_v = 0.0;
  real   previous_v = 0.0;
  real   previous_ns = 0.0;
  real   peak_v = 0.0;
  real   crossing_ns = -1.0;
  real   falling_ns = -1.0;
  real   period_ns = 0.0;
  real   amplitude_v = 0.0;
  logic  dividing = 1'b0;
  logic  outside_table = 1'b0;
  event  falling_edge;

  always @(inp or inn) begin
    input_v = inp - inn;
    if ((input_v < 0.0 ? -input_v : input_v) > peak_v)
      peak_v = input_v < 0.0 ? -input_v : input_v;
    if (previous_v < 0.0 && input_v >= 0.0 && $realtime > previous_ns) begin
      real crossing;
      crossing = previous_ns + ($realtime - previous_ns) * previous_v / (previous_v - input_v);
      if (crossing_ns >= 0.0) begin
        period_ns = crossing - crossing_ns;
        amplitude_v = peak_v;
        check_table(1.0 / period_ns);
        dividing = div_settled && amplitude_v >= sensitivity_at(1.0 / period_ns);
      end
      crossing_ns = crossing;
      peak_v = 0.0;
    end
    if (previous_v >= 0.0 && input_v < 0.0 && $realtime > previous_ns) begin
      falling_ns = previous_ns + ($realtime - previous_ns) * previous_v / (previous_v - input_v);
      -> falling_edge;
    end
    previous_v = input_v;
    previous_ns = $realtime;
  end

  // Warn once each time the input leaves the table
  task automatic check_table(input real frequency_ghz);
    if (sensitivity_at(frequency_ghz) == NEVER && amplitude_v > 0.0) begin
      if (!outside_table)
        $warning("misard_model: %.3f GHz at %.1f ns lies outside the sensitivity table, %.1f to %.1f GHz, so the model does not divide",
                 frequency_ghz, $realtime, sensitivity_ghz[0], sensitivity_ghz[sensitivity_points - 1]);
      outside_table = 1'b1;
    end else
      outside_table = 1'b0;
  endtask

  // Stop dividing when the input goes away or the dividers lose their bias
  always @(div_settled)
    if (!div_settled)
      dividing = 1'b0;

  always begin
    #0.05;
    if (dividing && $realtime - crossing_ns > 2.0 * period_ns)
      dividing = 1'b0;
  end

  // Divide by 4
  // The output changes sign on every second falling input crossing, one delay
  // after that crossing, because the slave latches of the transistor dividers
  // switch on the falling crossing of inp - inn.
  logic second_edge = 1'b0;
  logic divided = 1'b0;
  logic output_state = 1'b0;

  always @(falling_edge)
    if (dividing) begin
      second_edge = !second_edge;
      if (second_edge) begin
        divided = !divided;
        output_state <= #(falling_ns + delay_ns - $realtime) divided;
      end
    end

  // Run free below the sensitivity
  always begin
    if (div_settled && !dividing && free_run_ghz > 0.0) begin
      #(0.5 / free_run_ghz);
      if (div_settled && !dividing)
        output_state = !output_state;
    end else
      @(div_settled or dividing);
  end

  // Park the output from en_bias
  // The park resistor pulls outn down parked_delay_ns after en_bias rises. The
  // output tail, which en_out low steers into outn, starts parked_tail_ns after
  // en_bias and brings the output to parked_mv with the time constant
  // parked_rise_ns. The level is recomputed every 20 ps for eight time
  // constants, because a real output only changes on an event. Each wake-up
  // carries the time of its own rise, so wake-ups of two pulses never cancel.
  real  bias_rise_ns = NEVER;
  real  park_wake = NEVER;
  real  tail_wake = NEVER;
  logic rise_tick = 1'b0;

  always @(en_bias)
    if (en_bias === 1'b1) begin
      bias_rise_ns = $realtime;
      park_wake <= #(parked_delay_ns) $realtime;
      tail_wake <= #(parked_tail_ns) $realtime;
    end else
      bias_rise_ns = NEVER;

  always @(tail_wake)
    while (en_bias === 1'b1 && parked_rise_ns > 0.0
           && $realtime >= bias_rise_ns + parked_tail_ns - TIME_TOLERANCE
           && $realtime < bias_rise_ns + parked_tail_ns + 8.0 * parked_rise_ns) begin
      #(RISE_STEP_NS);
      rise_tick = !rise_tick;
    end

  // Move from the park resistor's level towards the tail's
  function automatic real parked_at(input real since_ns, input real resistor, input real tail);
    if (since_ns < parked_tail_ns - TIME_TOLERANCE)
      parked_at = resistor;
    else if (parked_rise_ns <= 0.0)
      parked_at = tail;
    else
      parked_at = tail + (resistor - tail) * $exp(-(since_ns - parked_tail_ns) / parked_rise_ns);
  endfunction

  // Drive the output
  logic output_valid;
  assign output_valid = out_settled && div_settled && dividing;

  always @(parameters_read or bias_settled or div_settled or out_settled or output_state or en_bias or park_wake
           or tail_wake or rise_tick) begin : drive_output
    real since_ns;
    real differential;
    real middle;
    since_ns = $realtime - bias_rise_ns;
    if (bias_settled && out_settled && div_settled) begin
      outp = common_mode_v + (output_state ? swing_v : -swing_v) / 2.0;
      outn = common_mode_v - (output_state ? swing_v : -swing_v) / 2.0;
    end else if (en_bias !== 1'b1 || since_ns < parked_delay_ns - TIME_TOLERANCE) begin
      outp = sleep_level_v;
      outn = sleep_level_v;
    end else begin
      differential = parked_at(since_ns, parked_resistor_v, parked_v);
      middle = parked_at(since_ns, parked_resistor_common_mode_v, parked_common_mode_v);
      outp = middle + differential / 2.0;
      outn = middle - differential / 2.0;
    end
  end

  // Count the sequencer's idle VDIG current while every enable is low
  always @*
    icc = icc_off_a + (en_bias === 1'b1 ? icc_bias_a : 0.0) + (en_div === 1'b1 ? icc_div_a : 0.0)
          + (en_out === 1'b1 ? icc_out_a : 0.0)
          + (en_bias !== 1'b1 && en_div !== 1'b1 && en_out !== 1'b1 ? icc_sequencer_a : 0.0);

endmodule
