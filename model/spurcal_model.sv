`timescale 1ns / 1ps

// Real-number envelope model of the spurcal RF path at 2.5 GHz. The complex
// envelope in (in_i + j in_q) is scaled by the gain and turned by the phase
// that the AM-AM and AM-PM tables give at its amplitude, interpolated
// linearly between rows. Envelopes are peak volts across 50 ohm, so a tone of
// P watts is sqrt(2 * 50 * P) V at the input (available power of the source)
// and at the output (power into the load). The table file holds rows of
// "pin_dbm pout_dbm phase_deg" with pin strictly increasing, and lines
// starting with # are comments. Its path is the TABLE parameter, or the
// plusarg +model_table=PATH, which wins.
module spurcal_model #(
  parameter TABLE = "",
  parameter integer MAX_ROWS = 1024
) (
  input  real in_i,
  input  real in_q,
  output real out_i,
  output real out_q
);

  localparam real DEG = 3.14159265358979323846 / 180.0;

  real amp_in [0:MAX_ROWS-1];
  real amp_out[0:MAX_ROWS-1];
  real phase  [0:MAX_ROWS-1];
  integer rows = 0;
  integer overrange = 0;
  bit loaded = 0;

  function automatic real dbm_to_volts(input real power_dbm);
    return $sqrt(2.0 * 50.0 * $pow(10.0, (power_dbm - 30.0) / 10.0));
  endfunction

  // table
  initial begin : load
    string path;
    string line, rest;
    integer file, count, number;
    real pin, pout, deg;
    byte first;

    path = TABLE;
    void'($value$plusargs("model_table=%s", path));
    if (path == "")
      $fatal(1, "spurcal_model: no table, set TABLE or +model_table");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "spurcal_model: cannot open table %s", path);

    number = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      number = number + 1;
      first = 0;
      for (int k = 0; k < line.len(); k++)
        if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r") begin
          first = line[k];
          break;
        end
      if (first == 0 || first == "#")
        continue;

      count = $sscanf(line, "%f %f %f %s", pin, pout, deg, rest);
      if (count != 3)
        $fatal(1, "spurcal_model: line %0d of the table is not three numbers: %s", number, line);
      if (rows == MAX_ROWS)
        $fatal(1, "spurcal_model: more than %0d rows in the table", MAX_ROWS);
      if (rows > 0 && dbm_to_volts(pin) <= amp_in[rows-1])
        $fatal(1, "spurcal_model: pin does not increase at line %0d", number);
      amp_in[rows] = dbm_to_volts(pin);
      amp_out[rows] = dbm_to_volts(pout);
      phase[rows] = deg * DEG;
      rows = rows + 1;
    end
    $fclose(file);
    if (rows < 2)
      $fatal(1, "spurcal_model: %0d rows in the table, at least 2 are needed", rows);
    loaded = 1;
  end

  // gain and phase at one amplitude
  task automatic look_up(input real amplitude, output real gain, output real turn);
    integer low, high, middle;
    real fraction;

    // Below the first row the gain and phase of that row hold, so the
    // small-signal response is the table's first point.
    if (amplitude <= amp_in[0]) begin
      gain = amp_out[0] / amp_in[0];
      turn = phase[0];
    end else begin
      if (amplitude > amp_in[rows-1]) begin
        overrange = overrange + 1;
        amplitude = amp_in[rows-1];
      end
      low = 0;
      high = rows - 1;
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (amp_in[middle] < amplitude)
          low = middle;
        else
          high = middle;
      end
      fraction = (amplitude - amp_in[low]) / (amp_in[high] - amp_in[low]);
      gain = (amp_out[low] + fraction * (amp_out[high] - amp_out[low])) / amplitude;
      turn = phase[low] + fraction * (phase[high] - phase[low]);
    end
  endtask

  // envelope out
  always @(in_i or in_q or loaded) begin : apply
    real amplitude, gain, turn;
    if (loaded) begin
      amplitude = $sqrt(in_i * in_i + in_q * in_q);
      look_up(amplitude, gain, turn);
      out_i = gain * (in_i * $cos(turn) - in_q * $sin(turn));
      out_q = gain * (in_i * $sin(turn) + in_q * $cos(turn));
    end else begin
      out_i = 0.0;
      out_q = 0.0;
    end
  end

endmodule

