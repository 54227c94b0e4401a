// BIOPS real-number model: output lag behind the LO and differential swing against quadrant, code and LO frequency
module phase_model (
  input  logic [1:0] quad,
  input  logic [4:0] code,
  input  real        freq_ghz,
  output real        phase_deg,
  output real        amplitude_mvpp
);

  localparam int CODES = 32;
  localparam int GRID = 16;
  localparam int QUADRANTS = 4;
  localparam real DEG = 57.29577951308232;

  // string tap of each code, volts
  real tap_v [CODES];

  // tank against vtune, fitted at each grid point
  localparam int V = 0, F0_GHZ = 1, Q = 2, DELAY_PS = 3, OFFSET_DEG = 4, GAIN = 5;
  int  grid_points;
  real grid [GRID][6];

  // front end (input buffer, polyphase filter, selector) for each quadrant:
  // lag and swing at the core input, quadratic in (f - 28 GHz)
  real front_lag_deg [QUADRANTS][3];
  real front_mvpp [QUADRANTS][3];

  // output buffer: fixed resonance and limiting
  real buffer_f0_ghz, buffer_q, buffer_delay_ps, buffer_offset_deg;
  real buffer_limit_mvpp, buffer_gain;

  // parameters
  initial begin
    string path, line;
    logic [8*24-1:0] name;
    int file, index, column, items;
    real value;

    grid_points = 0;
    if (!$value$plusargs("phase_params=%s", path))
      $fatal(1, "phase_model: no +phase_params=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "phase_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      items = $sscanf(line, "%s %d %d %f", name, index, column, value);
      if (items != 4)
        $fatal(1, "phase_model: unreadable line in %s: %s", path, line);
      case (name)
        "tap_v":             tap_v[index] = value;
        "grid_v":            begin grid[index][V] = value; if (index + 1 > grid_points) grid_points = index + 1; end
        "grid_f0_ghz":       grid[index][F0_GHZ] = value;
        "grid_q":            grid[index][Q] = value;
        "grid_delay_ps":     grid[index][DELAY_PS] = value;
        "grid_offset_deg":   grid[index][OFFSET_DEG] = value;
        "grid_gain":         grid[index][GAIN] = value;
        "front_lag_deg":     front_lag_deg[index][column] = value;
        "front_mvpp":        front_mvpp[index][column] = value;
        "buffer_f0_ghz":     buffer_f0_ghz = value;
        "buffer_q":          buffer_q = value;
        "buffer_delay_ps":   buffer_delay_ps = value;
        "buffer_offset_deg": buffer_offset_deg = value;
        "buffer_limit_mvpp": buffer_limit_mvpp = value;
        "buffer_gain":       buffer_gain = value;
        default:             $fatal(1, "phase_model: unknown parameter %s in %s", name, path);
      endcase
    end
    $fclose(file);
    if (grid_points < 2)
      $fatal(1, "phase_model: %s has fewer than two grid points", path);
  end

  function automatic real quadratic(real c0, real c1, real c2, real f);
    return c0 + c1 * (f - 28.0) + c2 * (f - 28.0) * (f - 28.0);
  endfunction

  // linear interpolation in vtune between grid points, held at the ends
  function automatic real on_grid(real v, int column);
    int k;
    real t;
    if (v <= grid[0][V]) return grid[0][column];
    for (k = 1; k < grid_points; k++)
      if (v <= grid[k][V]) begin
        t = (v - grid[k-1][V]) / (grid[k][V] - grid[k-1][V]);
        return grid[k-1][column] + t * (grid[k][column] - grid[k-1][column]);
      end
    return grid[grid_points-1][column];
  endfunction

  function automatic real wrap360(real angle);
    real wrapped;
    wrapped = angle - 360.0 * $floor(angle / 360.0);
    return (wrapped >= 360.0) ? 0.0 : wrapped;
  endfunction

  // chain equations
  always @(quad or code or freq_ghz) begin
    real v, f0, q, detune, tank_lag, tank_gain;
    real buffer_detune, buffer_lag, front_lag, drive_mvpp, tank_mvpp;

    v = tap_v[code];
    f0 = on_grid(v, F0_GHZ);
    q = on_grid(v, Q);

    // tank: lag of a parallel resonance plus the pair's own delay and sign
    detune = q * (freq_ghz / f0 - f0 / freq_ghz);
    tank_lag = on_grid(v, OFFSET_DEG) + 0.36 * freq_ghz * on_grid(v, DELAY_PS) + DEG * $atan(detune);
    tank_gain = on_grid(v, GAIN) / $sqrt(1.0 + detune * detune);

    // output buffer: its own resonance, limiting in amplitude
    buffer_detune = buffer_q * (freq_ghz / buffer_f0_ghz - buffer_f0_ghz / freq_ghz);
    buffer_lag = buffer_offset_deg + 0.36 * freq_ghz * buffer_delay_ps + DEG * $atan(buffer_detune);

    front_lag = quadratic(front_lag_deg[quad][0], front_lag_deg[quad][1], front_lag_deg[quad][2], freq_ghz);
    drive_mvpp = quadratic(front_mvpp[quad][0], front_mvpp[quad][1], front_mvpp[quad][2], freq_ghz);
    tank_mvpp = drive_mvpp * tank_gain;

    phase_deg = wrap360(front_lag + tank_lag + buffer_lag);
    amplitude_mvpp = buffer_limit_mvpp * $tanh(buffer_gain * tank_mvpp / buffer_limit_mvpp)
                     / $sqrt(1.0 + buffer_detune * buffer_detune);
  end

endmodule
