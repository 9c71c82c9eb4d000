// ==============================================================================
// jinsa_model.sv : real-number model of the JINSA macro
// ==============================================================================
// The model reads its parameter file at time 0, from the plusarg
// +parameters=FILE, in the format of the model interface (one "name value"
// a line, SI units, "#" starts a comment). Every quantity comes at the
// reference and at the corner condition, and a law of supply and temperature
// fitted to both carries it to the present condition.
//
// A bench sets the present condition through the real variables supply (V)
// and temperature (C), after the bit loaded has risen. Both start at the
// reference condition. The die's mismatch sits in the real variables
// die_offset, die_cell and die_delay, all zero by default. Their values hold
// at the reference condition, and the model scales each by the ratio of its
// sigma at the present condition to its sigma at the reference.
//
// Laws, with the exponent and the scale of each fitted to both conditions:
//
//   current   I = K (V - Vt(T))^alpha mu(T)
//   delay     d = C V / I,  with I in the form above
//   leakage   L = K exp(T / T_fold) exp(V / LEAKAGE_SUPPLY_SWING)
//   other     q = q_reference + slope (V - V_reference)
//
//   Vt(T) = THRESHOLD - THRESHOLD_TEMPERATURE_COEFFICIENT (T - THRESHOLD_TEMPERATURE)
//   mu(T) = ((T + KELVIN) / (THRESHOLD_TEMPERATURE + KELVIN))^-MOBILITY_EXPONENT
//
// The effective start of the wordline is given at the corner alone and moves
// with clock_to_wordline.
//
// Read of one slice, t counted from the rising edge of CLK:
//
//   t_se      = clock_to_launch + delay_code[code] (1 + e_delay) + dly_to_se
//   R(t)      = 0                        t <= t0
//               (t - t0)^2 / (2 t_rise)  t0 < t < t0 + t_rise
//               t - t0 - t_rise / 2      after,  t0 = wordline_start
//   linear    = I_cell (1 + e_cell) R(t) / C_bitline
//   dv(t)     = (1 - exp(-k linear)) / k - n_opposite I_leak (t - t0) / C_bitline
//   decided   = dv(t_se + decision_window)
//   correct   = decided > offset against the stored value
//   access    = t_se + se_to_decision + regeneration_time ln(0.1 V / effective)
//               + decision_to_dout,  effective = max(decided - against, 1 mV)
//
// The cell current rises with the wordline over t_rise and falls by the
// share k (current_droop) for each volt of differential, and the selected
// column stays joined to the amplifier for decision_window after SE and adds
// to what it decides on.

`timescale 1ps/1fs

module jinsa_model #(
  parameter real THRESHOLD                         = 0.40,    // V, at THRESHOLD_TEMPERATURE
  parameter real THRESHOLD_TEMPERATURE             = 27.0,    // C
  parameter real THRESHOLD_TEMPERATURE_COEFFICIENT = 1.0e-3,  // V the threshold falls per K
  parameter real MOBILITY_EXPONENT                 = 1.5,
  parameter real LEAKAGE_SUPPLY_SWING              = 0.35,    // V of supply per e-fold of leakage
  // Used only when the file's two conditions coincide and cannot fit a shape.
  parameter real DEFAULT_ALPHA                     = 1.3,
  parameter real DEFAULT_LEAKAGE_FOLD              = 15.0     // K per e-fold of leakage
) (
  input  logic       CLK,
  input  logic       EN,
  input  logic       WE,
  input  logic [5:0] ADDR,
  input  logic [3:0] DIN,
  input  logic [2:0] TRIM,
  output logic [3:0] DOUT
);

  // ----------------------------------------------------------------------------
  // Quantities of the parameter file
  // ----------------------------------------------------------------------------

  localparam int CELL_CURRENT        = 0;
  localparam int CELL_CURRENT_SIGMA  = 1;
  localparam int CELL_LEAKAGE        = 2;
  localparam int BITLINE_CAPACITANCE = 3;
  localparam int DELAY_CODE0         = 4;
  localparam int DELAY_SIGMA         = 12;
  localparam int CLOCK_TO_WORDLINE   = 13;
  localparam int CLOCK_TO_LAUNCH     = 14;
  localparam int DLY_TO_SE           = 15;
  localparam int OFFSET_MEAN         = 16;
  localparam int OFFSET_SIGMA        = 17;
  localparam int DECISION_WINDOW     = 18;
  localparam int SE_TO_DECISION      = 19;
  localparam int DECISION_TO_DOUT    = 20;
  localparam int WORDLINE_START      = 21;
  localparam int PERIPHERY_LEAKAGE   = 22;
  localparam int WORDLINE_RISE       = 23;
  localparam int REGENERATION_TIME   = 24;
  localparam int CURRENT_DROOP       = 25;
  localparam int QUANTITIES          = 26;

  localparam int CURRENT_LAW  = 0;
  localparam int DELAY_LAW    = 1;
  localparam int LEAKAGE_LAW  = 2;
  localparam int LINEAR_LAW   = 3;
  localparam int WORDLINE_LAW = 4;

  localparam real KELVIN          = 273.15;
  localparam int  ROWS            = 16;
  localparam int  COLUMNS         = 16;
  localparam int  SLICES          = 4;
  localparam real DECISION_INPUT  = 0.1;     // V at which se_to_decision is measured
  localparam real SMALLEST_INPUT  = 1.0e-3;  // V, floor of the regeneration law
  localparam real SMALLEST_DROOP  = 1.0e-6;  // 1/V, under which the read is linear

  string name_of [QUANTITIES];
  int    law_of  [QUANTITIES];

  real   reference_value [QUANTITIES];
  real   corner_value    [QUANTITIES];
  bit    has_reference   [QUANTITIES];
  bit    has_corner      [QUANTITIES];
  real   scale           [QUANTITIES];
  real   shape           [QUANTITIES];
  real   present         [QUANTITIES];

  real   vdd_reference, temperature_reference, vdd_corner, temperature_corner;
  bit    has_vdd_reference, has_temperature_reference, has_vdd_corner, has_temperature_corner;

  // ----------------------------------------------------------------------------
  // Condition, die and results seen by a bench
  // ----------------------------------------------------------------------------

  bit  loaded = 0;
  real supply;
  real temperature;

  real die_offset [SLICES];          // V, positive favours reading 1
  real die_cell   [SLICES][2];       // relative, by slice and stored value
  real die_delay  = 0.0;             // relative, delay line of the die

  real last_dv [SLICES];             // V at SE
  real last_decided [SLICES];        // V at the end of the decision window
  bit  last_correct [SLICES];
  real last_se_time     = 0.0;       // s after CLK
  real last_access_time = 0.0;       // s after CLK
  real standby_leakage  = 0.0;       // A

  logic [3:0] memory [64];

  initial begin
    foreach (die_offset[slice]) begin
      die_offset[slice]  = 0.0;
      die_cell[slice][0] = 0.0;
      die_cell[slice][1] = 0.0;
      last_dv[slice]      = 0.0;
      last_decided[slice] = 0.0;
      last_correct[slice] = 1'b1;
    end
  end

  // ----------------------------------------------------------------------------
  // Laws of supply and temperature
  // ----------------------------------------------------------------------------

  function automatic real threshold_at(real celsius);
    return THRESHOLD - THRESHOLD_TEMPERATURE_COEFFICIENT * (celsius - THRESHOLD_TEMPERATURE);
  endfunction

  function automatic real mobility_at(real celsius);
    return ((celsius + KELVIN) / (THRESHOLD_TEMPERATURE + KELVIN)) ** (-MOBILITY_EXPONENT);
  endfunction

  function automatic real overdrive_at(real volts, real celsius);
    real overdrive;
    overdrive = volts - threshold_at(celsius);
    if (overdrive <= 0.0)
      $fatal(1, "jinsa_model: %.3f V is under the threshold %.3f V at %.1f C", volts, threshold_at(celsius), celsius);
    return overdrive;
  endfunction

  // Part of a quantity that the fitted constants do not describe
  function automatic real known_part(int quantity, real volts, real celsius);
    case (law_of[quantity])
      CURRENT_LAW: return mobility_at(celsius);
      DELAY_LAW:   return volts / mobility_at(celsius);
      LEAKAGE_LAW: return $exp(volts / LEAKAGE_SUPPLY_SWING);
      default:     return 1.0;
    endcase
  endfunction

  function automatic real law(int quantity, real volts, real celsius);
    case (law_of[quantity])
      CURRENT_LAW: return scale[quantity] * overdrive_at(volts, celsius) ** shape[quantity] * known_part(quantity, volts, celsius);
      DELAY_LAW:   return scale[quantity] * overdrive_at(volts, celsius) ** (-shape[quantity]) * known_part(quantity, volts, celsius);
      LEAKAGE_LAW: return scale[quantity] * $exp(celsius / shape[quantity]) * known_part(quantity, volts, celsius);
      LINEAR_LAW:  return scale[quantity] + shape[quantity] * (volts - vdd_reference);
      default:     return corner_value[quantity] * law(CLOCK_TO_WORDLINE, volts, celsius) / corner_value[CLOCK_TO_WORDLINE];
    endcase
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit same(real first, real second);
    return magnitude(first - second) <= 1.0e-9 * (magnitude(first) + magnitude(second));
  endfunction

  // Exponent and scale of one quantity from its two measured values
  task automatic fit(int quantity);
    real measured_reference, measured_corner, log_ratio, log_span;
    bit  coincide;
    measured_reference = reference_value[quantity];
    measured_corner    = corner_value[quantity];
    coincide = same(vdd_reference, vdd_corner) && same(temperature_reference, temperature_corner);
    if (coincide && !same(measured_reference, measured_corner))
      $fatal(1, "jinsa_model: %s differs between two equal conditions", name_of[quantity]);
    if (law_of[quantity] != LINEAR_LAW && (measured_reference <= 0.0 || measured_corner <= 0.0))
      $fatal(1, "jinsa_model: %s must be positive", name_of[quantity]);

    case (law_of[quantity])
      CURRENT_LAW, DELAY_LAW: begin
        log_ratio = $ln((measured_corner / known_part(quantity, vdd_corner, temperature_corner))
                        / (measured_reference / known_part(quantity, vdd_reference, temperature_reference)));
        log_span  = $ln(overdrive_at(vdd_corner, temperature_corner) / overdrive_at(vdd_reference, temperature_reference));
        if (coincide) shape[quantity] = DEFAULT_ALPHA;
        else if (magnitude(log_span) < 1.0e-6)
          $fatal(1, "jinsa_model: the two conditions give one overdrive and cannot fit %s", name_of[quantity]);
        else shape[quantity] = (law_of[quantity] == CURRENT_LAW ? 1.0 : -1.0) * log_ratio / log_span;
        scale[quantity] = 1.0;
        scale[quantity] = measured_reference / law(quantity, vdd_reference, temperature_reference);
      end
      LEAKAGE_LAW: begin
        log_ratio = $ln((measured_corner / known_part(quantity, vdd_corner, temperature_corner))
                        / (measured_reference / known_part(quantity, vdd_reference, temperature_reference)));
        if (coincide) shape[quantity] = DEFAULT_LEAKAGE_FOLD;
        else if (same(temperature_reference, temperature_corner) || log_ratio == 0.0)
          $fatal(1, "jinsa_model: the two conditions cannot fit the temperature fold of %s", name_of[quantity]);
        else shape[quantity] = (temperature_corner - temperature_reference) / log_ratio;
        scale[quantity] = 1.0;
        scale[quantity] = measured_reference / law(quantity, vdd_reference, temperature_reference);
      end
      LINEAR_LAW: begin
        scale[quantity] = measured_reference;
        if (coincide) shape[quantity] = 0.0;
        else if (same(vdd_reference, vdd_corner))
          $fatal(1, "jinsa_model: the two conditions share one supply and cannot fit %s", name_of[quantity]);
        else shape[quantity] = (measured_corner - measured_reference) / (vdd_corner - vdd_reference);
      end
      default: ;
    endcase
  endtask

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  task automatic name_quantities;
    name_of[CELL_CURRENT]        = "cell_current";
    name_of[CELL_CURRENT_SIGMA]  = "cell_current_sigma";
    name_of[CELL_LEAKAGE]        = "cell_leakage";
    name_of[BITLINE_CAPACITANCE] = "bitline_capacitance";
    name_of[DELAY_SIGMA]         = "delay_sigma";
    name_of[CLOCK_TO_WORDLINE]   = "clock_to_wordline";
    name_of[CLOCK_TO_LAUNCH]     = "clock_to_launch";
    name_of[DLY_TO_SE]           = "dly_to_se";
    name_of[OFFSET_MEAN]         = "offset_mean";
    name_of[OFFSET_SIGMA]        = "offset_sigma";
    name_of[DECISION_WINDOW]     = "decision_window";
    name_of[WORDLINE_RISE]       = "wordline_rise";
    name_of[REGENERATION_TIME]   = "regeneration_time";
    name_of[CURRENT_DROOP]       = "current_droop";
    name_of[SE_TO_DECISION]      = "se_to_decision";
    name_of[DECISION_TO_DOUT]    = "decision_to_dout";
    name_of[WORDLINE_START]      = "wordline_start";
    name_of[PERIPHERY_LEAKAGE]   = "periphery_leakage";
    for (int code = 0; code < 8; code++) name_of[DELAY_CODE0 + code] = $sformatf("delay_code%0d", code);
    for (int quantity = 0; quantity < QUANTITIES; quantity++) begin
      has_reference[quantity] = 0;
      has_corner[quantity]    = 0;
      law_of[quantity]        = LINEAR_LAW;
    end
    law_of[CELL_CURRENT]      = CURRENT_LAW;
    law_of[CELL_LEAKAGE]      = LEAKAGE_LAW;
    law_of[PERIPHERY_LEAKAGE] = LEAKAGE_LAW;
    law_of[WORDLINE_START]    = WORDLINE_LAW;
    law_of[CLOCK_TO_WORDLINE] = DELAY_LAW;
    law_of[CLOCK_TO_LAUNCH]   = DELAY_LAW;
    law_of[DLY_TO_SE]         = DELAY_LAW;
    law_of[SE_TO_DECISION]    = DELAY_LAW;
    law_of[DECISION_TO_DOUT]  = DELAY_LAW;
    law_of[WORDLINE_RISE]     = DELAY_LAW;
    law_of[DECISION_WINDOW]   = DELAY_LAW;
    law_of[REGENERATION_TIME] = DELAY_LAW;
    for (int code = 0; code < 8; code++) law_of[DELAY_CODE0 + code] = DELAY_LAW;
  endtask

  task automatic store(string name, real value);
    bit found;
    // Icarus compares a string with a literal in if, not in case.
    found = 1;
    if      (name == "vdd.reference")         begin vdd_reference         = value; has_vdd_reference         = 1; end
    else if (name == "temperature.reference") begin temperature_reference = value; has_temperature_reference = 1; end
    else if (name == "vdd.corner")            begin vdd_corner            = value; has_vdd_corner            = 1; end
    else if (name == "temperature.corner")    begin temperature_corner    = value; has_temperature_corner    = 1; end
    else found = 0;
    for (int quantity = 0; quantity < QUANTITIES && !found; quantity++) begin
      if (name == {name_of[quantity], ".reference"}) begin
        if (has_reference[quantity]) $fatal(1, "jinsa_model: %s given twice", name);
        reference_value[quantity] = value;
        has_reference[quantity]   = 1;
        found = 1;
      end else if (name == {name_of[quantity], ".corner"}) begin
        if (has_corner[quantity]) $fatal(1, "jinsa_model: %s given twice", name);
        corner_value[quantity] = value;
        has_corner[quantity]   = 1;
        found = 1;
      end
    end
    if (!found) $fatal(1, "jinsa_model: unknown parameter %s", name);
  endtask

  task automatic read_parameters(string file);
    int    handle, count;
    string line, name, word, rest;
    real   value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "jinsa_model: cannot open parameter file %s", file);
    while ($fgets(line, handle) > 0) begin
      if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#") continue;
      rest  = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count < 2 || (count == 3 && rest.substr(0, 0) != "#"))
        $fatal(1, "jinsa_model: cannot read the line '%s' of %s", line, file);
      store(name, value);
    end
    $fclose(handle);

    if (!(has_vdd_reference && has_temperature_reference && has_vdd_corner && has_temperature_corner))
      $fatal(1, "jinsa_model: %s lacks a supply or temperature of its conditions", file);
    for (int quantity = 0; quantity < QUANTITIES; quantity++) begin
      if (!has_corner[quantity]) $fatal(1, "jinsa_model: %s lacks %s.corner", file, name_of[quantity]);
      if (!has_reference[quantity] && quantity != WORDLINE_START)
        $fatal(1, "jinsa_model: %s lacks %s.reference", file, name_of[quantity]);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Present condition
  // ----------------------------------------------------------------------------

  function automatic real sigma_ratio(int quantity);
    return reference_value[quantity] == 0.0 ? 1.0 : present[quantity] / reference_value[quantity];
  endfunction

  task automatic evaluate;
    for (int quantity = 0; quantity < QUANTITIES; quantity++) present[quantity] = law(quantity, supply, temperature);
    standby_leakage = ROWS * COLUMNS * present[CELL_LEAKAGE] + present[PERIPHERY_LEAKAGE];
  endtask

  initial begin
    string file;
    name_quantities();
    if (!$value$plusargs("parameters=%s", file)) $fatal(1, "jinsa_model: no +parameters=FILE");
    read_parameters(file);
    for (int quantity = 0; quantity < QUANTITIES; quantity++) if (quantity != WORDLINE_START) fit(quantity);
    supply      = vdd_reference;
    temperature = temperature_reference;
    evaluate();
    loaded = 1;
  end

  always @(supply or temperature) if (loaded) evaluate();

  // ----------------------------------------------------------------------------
  // Access
  // ----------------------------------------------------------------------------

  // An access runs from the rising edge that starts it to the next rising edge.
  bit       access_running = 0;
  realtime  access_start;
  int       read_sequence  = 0;
  int       spoiled_read   = -1;
  int       due;
  logic [3:0] read_data;

  function automatic int opposite_count(int address, int slice, logic stored);
    int count;
    count = 0;
    for (int row = 0; row < ROWS; row++)
      if (row != address[5:2] && memory[4 * row + address[1:0]][slice] !== stored) count++;
    return count;
  endfunction

  // Charge the wordline ramp has let through by time, over the full current
  function automatic real ramp(real instant, real start, real rise);
    real since;
    since = instant - start;
    if (since <= 0.0)  return 0.0;
    if (since >= rise) return since - rise / 2.0;
    return since * since / (2.0 * rise);
  endfunction

  function automatic real differential(real instant, real current, int n_opposite);
    real start, linear, droop, volts;
    start  = present[WORDLINE_START];
    droop  = present[CURRENT_DROOP];
    linear = current * ramp(instant, start, present[WORDLINE_RISE]) / present[BITLINE_CAPACITANCE];
    volts  = magnitude(droop) < SMALLEST_DROOP ? linear : (1.0 - $exp(-droop * linear)) / droop;
    volts  = volts - n_opposite * present[CELL_LEAKAGE] * (instant > start ? instant - start : 0.0)
                     / present[BITLINE_CAPACITANCE];
    return volts < 0.0 ? 0.0 : volts;
  endfunction

  task automatic read(int address, int code);
    real  t_se, t_decided, delay_error, cell_error, current, offset, against, effective, regeneration;
    logic stored;
    int   n_opposite;
    bit   timed;
    evaluate();
    timed       = 0;
    delay_error = die_delay * sigma_ratio(DELAY_SIGMA);
    t_se        = present[CLOCK_TO_LAUNCH] + present[DELAY_CODE0 + code] * (1.0 + delay_error) + present[DLY_TO_SE];
    t_decided   = t_se + present[DECISION_WINDOW];
    regeneration = 0.0;
    for (int slice = 0; slice < SLICES; slice++) begin
      stored = memory[address][slice];
      if ($isunknown(stored)) begin
        last_dv[slice]      = 0.0;
        last_decided[slice] = 0.0;
        last_correct[slice] = 0;
        read_data[slice]    = 1'bx;
        continue;
      end
      n_opposite = opposite_count(address, slice, stored);
      cell_error = die_cell[slice][stored] * sigma_ratio(CELL_CURRENT_SIGMA);
      current    = present[CELL_CURRENT] * (1.0 + cell_error);
      last_dv[slice]      = differential(t_se, current, n_opposite);
      last_decided[slice] = differential(t_decided, current, n_opposite);
      offset  = present[OFFSET_MEAN] + die_offset[slice] * sigma_ratio(OFFSET_SIGMA);
      against = stored ? -offset : offset;
      last_correct[slice] = last_decided[slice] > against;
      read_data[slice]    = last_correct[slice] ? stored : ~stored;
      // slowest slice sets DOUT
      effective = magnitude(last_decided[slice] - against);
      if (effective < SMALLEST_INPUT) effective = SMALLEST_INPUT;
      if (!timed || present[REGENERATION_TIME] * $ln(DECISION_INPUT / effective) > regeneration) begin
        regeneration = present[REGENERATION_TIME] * $ln(DECISION_INPUT / effective);
        timed        = 1;
      end
    end
    last_se_time     = t_se;
    last_access_time = t_se + present[SE_TO_DECISION] + regeneration + present[DECISION_TO_DOUT];
  endtask

  task automatic spoil;
    spoiled_read = read_sequence;
    DOUT = 4'bx;
  endtask

  always @(posedge CLK) begin
    access_running = 0;
    if (!loaded) $fatal(1, "jinsa_model: clock edge before the parameters were read");
    if (EN === 1'b1) begin
      access_running = 1;
      access_start   = $realtime;
      if ($isunknown(WE) || $isunknown(ADDR)) begin
        read_sequence++;
        spoil();
        if ($isunknown(ADDR)) foreach (memory[word]) memory[word] = 4'bx;
        else memory[ADDR] = 4'bx;
      end else if (WE) memory[ADDR] = DIN;
      else begin
        read_sequence++;
        if ($isunknown(TRIM)) spoil();
        else begin
          read(ADDR, TRIM);
          due <= #(last_access_time * 1.0e12) read_sequence;
        end
      end
    end else if (EN !== 1'b0) begin
      // Unknown EN may have written any word.
      foreach (memory[word]) memory[word] = 4'bx;
      read_sequence++;
      spoil();
    end
  end

  always @(due) if (due == read_sequence) DOUT = (spoiled_read == due) ? 4'bx : read_data;

  // TRIM switches the trim loads while the starved node runs, so a move during
  // an access spoils it. The check waits 1 fs, so that a rising edge at the
  // same instant is taken first and a move at an edge that finds EN low passes.
  always @(TRIM) begin : trim_move
    realtime moved;
    moved = $realtime;
    #0.001;
    if (access_running && access_start <= moved) spoil();
  end

endmodule
