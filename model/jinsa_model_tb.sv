// ==============================================================================
// jinsa_model_tb.sv : trim and corner reads of mismatch dice
// ==============================================================================
// Reads the dice file of the model interface from +dice=FILE (the model
// takes +parameters=FILE). The worst columns are written once, as in the
// whole-macro stimulus. Address 0 (row 0, column 0) holds 0 under fifteen 1s
// and reads polarity 0, address 1 (row 0, column 1) holds 1 under fifteen 0s
// and reads polarity 1, in every slice at once. For each die the bench steps
// TRIM from 0 to 7 at the reference condition, each move at the rising edge
// of an idle cycle, reads both polarities at each code, and repeats the same
// reads at the corner condition. It prints one line per die, condition and
// code, with all values in SI units:
//
//   reference die=D code=C pass0=P pass1=P dv0=V dv1=V dv=V decided0=V decided1=V se=S access=S
//   corner    die=D code=C pass0=P pass1=P dv0=V dv1=V dv=V decided0=V decided1=V se=S access=S
//
// passP is 1 when all four slices return the stored data of polarity P,
// dvP is the lowest differential at SE over the slices, dv the lower of
// the two, and decidedP the lowest differential at the end of the decision
// window. The run opens with the standby current of both conditions and
// closes with the count of dice.

`timescale 1ps/1fs

module jinsa_model_tb;

  localparam real PERIOD       = 26042.0;   // ps, 38.4 MHz
  localparam real INPUT_DELAY  = 500.0;     // ps after the rising edge
  localparam real SAMPLE_LEAD  = 100.0;     // ps before the next rising edge
  localparam int  ZERO_ADDRESS = 0;
  localparam int  ONE_ADDRESS  = 1;

  logic       CLK  = 0;
  logic       EN   = 0;
  logic       WE   = 0;
  logic [5:0] ADDR = 0;
  logic [3:0] DIN  = 0;
  logic [2:0] TRIM = 0;
  logic [3:0] DOUT;

  jinsa_model dut (.CLK, .EN, .WE, .ADDR, .DIN, .TRIM, .DOUT);

  // ----------------------------------------------------------------------------
  // Cycles
  // ----------------------------------------------------------------------------

  // Each cycle starts INPUT_DELAY after a rising edge and ends at the same
  // point of the next cycle.
  task automatic cycle(input logic enable, input logic write, input int address, input logic [3:0] data,
                       input int code, output logic [3:0] sampled);
    EN   = enable;
    WE   = write;
    ADDR = address;
    DIN  = data;
    #(PERIOD - INPUT_DELAY) CLK = 1;
    TRIM = code;
    #(PERIOD / 2) CLK = 0;
    #(PERIOD / 2 - SAMPLE_LEAD) sampled = DOUT;
    #(SAMPLE_LEAD + INPUT_DELAY);
  endtask

  function automatic logic [3:0] worst_word(int address);
    int row, column;
    logic [3:0] word;
    row    = address >> 2;
    column = address & 3;
    for (int slice = 0; slice < 4; slice++)
      case (column)
        0: word[slice] = row != 0;
        1: word[slice] = row == 0;
        2: word[slice] = (row + slice) & 1;
        3: word[slice] = (row + slice + 1) & 1;
      endcase
    return word;
  endfunction

  function automatic real lowest_dv;
    real lowest;
    lowest = dut.last_dv[0];
    for (int slice = 1; slice < 4; slice++) if (dut.last_dv[slice] < lowest) lowest = dut.last_dv[slice];
    return lowest;
  endfunction

  function automatic real lowest_decided;
    real lowest;
    lowest = dut.last_decided[0];
    for (int slice = 1; slice < 4; slice++) if (dut.last_decided[slice] < lowest) lowest = dut.last_decided[slice];
    return lowest;
  endfunction

  task automatic read_codes(string condition, int die);
    logic [3:0] sampled;
    bit  passed [2];
    real dv [2];
    real decided [2];
    for (int code = 0; code < 8; code++) begin
      cycle(0, 0, 0, 0, code, sampled);
      cycle(1, 0, ZERO_ADDRESS, 0, code, sampled);
      dv[0]      = lowest_dv();
      decided[0] = lowest_decided();
      passed[0] = sampled === worst_word(ZERO_ADDRESS);
      cycle(1, 0, ONE_ADDRESS, 0, code, sampled);
      dv[1]      = lowest_dv();
      decided[1] = lowest_decided();
      passed[1] = sampled === worst_word(ONE_ADDRESS);
      $display("%s die=%0d code=%0d pass0=%0d pass1=%0d dv0=%.9e dv1=%.9e dv=%.9e decided0=%.9e decided1=%.9e se=%.9e access=%.9e",
               condition, die, code, passed[0], passed[1], dv[0], dv[1], dv[0] < dv[1] ? dv[0] : dv[1],
               decided[0], decided[1], dut.last_se_time, dut.last_access_time);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Dice
  // ----------------------------------------------------------------------------

  initial begin
    string file, line, word;
    int    handle, count, die, dice;
    real   value [13];
    logic [3:0] sampled;

    if (!$value$plusargs("dice=%s", file)) $fatal(1, "jinsa_model_tb: no +dice=FILE");
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "jinsa_model_tb: cannot open dice file %s", file);
    wait (dut.loaded);
    #(INPUT_DELAY);

    dut.supply      = dut.vdd_corner;
    dut.temperature = dut.temperature_corner;
    #1 word = $sformatf("%.9e", dut.standby_leakage);
    dut.supply      = dut.vdd_reference;
    dut.temperature = dut.temperature_reference;
    #1 $display("standby reference=%.9e corner=%s", dut.standby_leakage, word);

    for (int address = 0; address < 64; address++) cycle(1, 1, address, worst_word(address), 0, sampled);

    dice = 0;
    while ($fgets(line, handle) > 0) begin
      if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %f %f %f", die,
                      value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                      value[7], value[8], value[9], value[10], value[11], value[12]);
      if (count != 14) $fatal(1, "jinsa_model_tb: cannot read the line '%s' of %s", line, file);
      for (int slice = 0; slice < 4; slice++) begin
        dut.die_offset[slice]  = value[slice];
        dut.die_cell[slice][0] = value[4 + 2 * slice];
        dut.die_cell[slice][1] = value[5 + 2 * slice];
      end
      dut.die_delay = value[12];

      dut.supply      = dut.vdd_reference;
      dut.temperature = dut.temperature_reference;
      read_codes("reference", die);
      dut.supply      = dut.vdd_corner;
      dut.temperature = dut.temperature_corner;
      read_codes("corner", die);
      dice++;
    end
    $fclose(handle);
    $display("done dice=%0d", dice);
    $finish(0);
  end

endmodule
