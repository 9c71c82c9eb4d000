// ==============================================================================
// jinsa_model_script_tb.sv : runs the model from a script of cycles
// ==============================================================================
// Reads the script from +script=FILE (the model takes +parameters=FILE), one
// command a line, "#" starting a comment:
//
//   condition reference | corner | VOLTS CELSIUS   present supply and temperature
//   die O0 O1 O2 O3 C00 C01 C10 C11 C20 C21 C30 C31 DELAY   die parameters
//   trim CODE PS      TRIM moves to CODE PS picoseconds after the next rising edge
//   write ADDRESS DATA
//   read ADDRESS
//   idle
//
// Each cycle sets its inputs 0.5 ns after the previous rising edge and prints,
// 0.1 ns before the next one, one line with the last read's figures in SI
// units:
//
//   cycle index=K kind=KIND address=A trim=T dout=BBBB dv0=V dv1=V dv2=V dv3=V se=S access=S standby=A
//
// The run closes with the count of cycles.

`timescale 1ps/1fs

module jinsa_model_script_tb;

  localparam real PERIOD      = 26042.0;   // ps, 38.4 MHz
  localparam real INPUT_DELAY = 500.0;     // ps after the rising edge
  localparam real SAMPLE_LEAD = 100.0;     // ps before the next rising edge

  logic       CLK  = 0;
  logic       EN   = 0;
  logic       WE   = 0;
  logic [5:0] ADDR = 0;
  logic [3:0] DIN  = 0;
  logic [2:0] TRIM = 0;
  logic [3:0] DOUT;

  jinsa_model dut (.CLK, .EN, .WE, .ADDR, .DIN, .TRIM, .DOUT);

  int  cycles     = 0;
  int  next_code  = 0;
  real trim_delay = -1.0;

  // ----------------------------------------------------------------------------
  // One cycle
  // ----------------------------------------------------------------------------

  task automatic cycle(string kind, input logic enable, input logic write, input int address, input int data);
    EN   = enable;
    WE   = write;
    ADDR = address;
    DIN  = data;
    #(PERIOD - INPUT_DELAY) CLK = 1;
    if (trim_delay >= 0.0) begin
      #(trim_delay) TRIM = next_code;
      #(PERIOD / 2 - trim_delay) CLK = 0;
    end else #(PERIOD / 2) CLK = 0;
    trim_delay = -1.0;
    #(PERIOD / 2 - SAMPLE_LEAD);
    $display("cycle index=%0d kind=%s address=%0d trim=%0d dout=%b dv0=%.9e dv1=%.9e dv2=%.9e dv3=%.9e decided0=%.9e decided1=%.9e decided2=%.9e decided3=%.9e se=%.9e access=%.9e standby=%.9e",
             cycles, kind, address, TRIM, DOUT, dut.last_dv[0], dut.last_dv[1], dut.last_dv[2], dut.last_dv[3],
             dut.last_decided[0], dut.last_decided[1], dut.last_decided[2], dut.last_decided[3],
             dut.last_se_time, dut.last_access_time, dut.standby_leakage);
    cycles++;
    #(SAMPLE_LEAD + INPUT_DELAY);
  endtask

  // ----------------------------------------------------------------------------
  // Script
  // ----------------------------------------------------------------------------

  initial begin
    string file, line, command, word;
    int    handle, count, address, data;
    real   value [13];

    if (!$value$plusargs("script=%s", file)) $fatal(1, "jinsa_model_script_tb: no +script=FILE");
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "jinsa_model_script_tb: cannot open script %s", file);
    wait (dut.loaded);
    #(INPUT_DELAY);

    while ($fgets(line, handle) > 0) begin
      if ($sscanf(line, "%s", command) < 1 || command.substr(0, 0) == "#") continue;
      if (command == "condition") begin
        count = $sscanf(line, "%s %s", command, word);
        if (count == 2 && word == "reference") begin
          dut.supply      = dut.vdd_reference;
          dut.temperature = dut.temperature_reference;
        end else if (count == 2 && word == "corner") begin
          dut.supply      = dut.vdd_corner;
          dut.temperature = dut.temperature_corner;
        end else if ($sscanf(line, "%s %f %f", command, value[0], value[1]) == 3) begin
          dut.supply      = value[0];
          dut.temperature = value[1];
        end else $fatal(1, "jinsa_model_script_tb: cannot read '%s'", line);
      end else if (command == "die") begin
        count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f", command,
                        value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                        value[7], value[8], value[9], value[10], value[11], value[12]);
        if (count != 14) $fatal(1, "jinsa_model_script_tb: cannot read '%s'", line);
        for (int slice = 0; slice < 4; slice++) begin
          dut.die_offset[slice]  = value[slice];
          dut.die_cell[slice][0] = value[4 + 2 * slice];
          dut.die_cell[slice][1] = value[5 + 2 * slice];
        end
        dut.die_delay = value[12];
      end else if (command == "trim") begin
        if ($sscanf(line, "%s %d %f", command, next_code, trim_delay) != 3 || trim_delay < 0.0
            || trim_delay >= PERIOD / 2 || next_code < 0 || next_code > 7)
          $fatal(1, "jinsa_model_script_tb: cannot read '%s'", line);
      end else if (command == "write") begin
        if ($sscanf(line, "%s %d %d", command, address, data) != 3) $fatal(1, "jinsa_model_script_tb: cannot read '%s'", line);
        cycle("write", 1, 1, address, data);
      end else if (command == "read") begin
        if ($sscanf(line, "%s %d", command, address) != 2) $fatal(1, "jinsa_model_script_tb: cannot read '%s'", line);
        cycle("read", 1, 0, address, 0);
      end else if (command == "idle") cycle("idle", 0, 0, 0, 0);
      else $fatal(1, "jinsa_model_script_tb: unknown command '%s'", line);
    end
    $fclose(handle);
    $display("done cycles=%0d", cycles);
    $finish(0);
  end

endmodule
