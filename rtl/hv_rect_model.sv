// ==============================================================================
// hv_rect_model.sv  Real-number model of the full-bridge rectifier
// ==============================================================================

`timescale 1ns/1ps

// Steady state of the bridge by charge conservation over one transducer
// cycle, after section III, equations (1) to (5), of the conference paper
// that compares active full-bridge and voltage-doubler rectifiers for
// microwatt piezoelectric harvesters in 0.35 um, 0.18 um and 65 nm CMOS.
// Block figures come from a parameter file on a grid of VOUT, so every term
// is taken at the VOUT that the model solves for.

module hv_rect_model;

  localparam int  GRID_MAX    = 16;
  localparam int  CURRENT_MAX = 24;
  localparam real PI          = 3.14159265358979;
  localparam int  STEPS       = 400;     // conduction integral
  localparam int  ITERATIONS  = 500;
  localparam real TOLERANCE   = 1e-7;    // V

  // ---------------------------------------------------------------------------
  // Parameters from the block simulations
  // ---------------------------------------------------------------------------

  real cp       = 100e-9;                // transducer capacitance (F)
  real cout      = 1e-6;                  // output capacitor (F)
  real freq     = 200.0;                 // transducer frequency (Hz)
  real vos      = 0.0;                   // comparator threshold, + late (V)

  int  grid_size;
  real vout_grid [GRID_MAX];             // V
  real icmp      [GRID_MAX];             // both comparators, cycle mean (A)
  real qrev      [GRID_MAX];             // charge returned per half-cycle (C)
  real ileak     [GRID_MAX];             // other current lost from VOUT (A)

  int  current_size;
  real current_grid [CURRENT_MAX];       // A
  real ron   [GRID_MAX][CURRENT_MAX];    // switch on-resistance, VDS / I (Ohm)
  real pdrop [GRID_MAX][CURRENT_MAX];    // PMOS source-drain drop (V)

  // ---------------------------------------------------------------------------
  // Results of settle()
  // ---------------------------------------------------------------------------

  bit  solved;
  real vout;             // mean output (V)
  real vout_min;         // output at the start of conduction (V)
  real vout_max;         // output at its end (V)
  real v_end;            // |VP - VN| where conduction ends, equation (2)'s VPE (V)
  real vpe;              // peak of |VP - VN| (V)
  real t0;               // time to swing CP, from the half-cycle start (s)
  real t_conduct;        // conduction time per half-cycle (s)
  real i_peak;           // largest bridge current (A)
  real vds_peak;         // switch drop at i_peak (V)
  real vsd_peak;         // PMOS drop at i_peak (V)
  real ron_at, icmp_at, qrev_at, ileak_at;
  real i_total;          // load + comparators + leakage (A)
  real i_forward;        // mean forward current into the bridge (A)
  real p_in;             // forward input power (W)
  real p_out;            // load power (W)
  real eta;              // p_out / p_in
  real eta_eq5;          // equation (5) as printed, for comparison

  // ---------------------------------------------------------------------------
  // Parameter file: one "name i j value" line each, '#' starts a comment
  // ---------------------------------------------------------------------------

  task automatic load(input string path);
    int    fd, i, j, count, lines;
    real   value;
    string name, line, rest;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "hv_rect_model: cannot open %s", path);
    grid_size    = 0;
    current_size = 0;
    lines        = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      // %d takes x and z as digits, so unknown indices are refused apart
      count = $sscanf(line, "%s %d %d %f %s", name, i, j, value, rest);
      if (count != 4 || $isunknown(i) || $isunknown(j) || value != value)
        $fatal(1, "hv_rect_model: %s: unread line '%s'", path, line);
      if (i < 0 || i >= GRID_MAX || j < 0 || j >= CURRENT_MAX)
        $fatal(1, "hv_rect_model: %s: index out of range in '%s'", path, line);
      lines++;
      if      (name == "cp")      cp = value;
      else if (name == "freq")    freq = value;
      else if (name == "cout")    cout = value;
      else if (name == "vos")     vos = value;
      else if (name == "vout")    begin vout_grid[i] = value; if (i + 1 > grid_size) grid_size = i + 1; end
      else if (name == "ron")     ron[i][j] = value;
      else if (name == "icmp")    icmp[i] = value;
      else if (name == "qrev")    qrev[i] = value;
      else if (name == "ileak")   ileak[i] = value;
      else if (name == "current") begin current_grid[j] = value; if (j + 1 > current_size) current_size = j + 1; end
      else if (name == "pdrop")   pdrop[i][j] = value;
      else $fatal(1, "hv_rect_model: %s: unknown name '%s'", path, name);
    end
    $fclose(fd);
    if (grid_size < 2 || current_size < 2)
      $fatal(1, "hv_rect_model: %s: needs two VOUT and two current points", path);
    for (int k = 1; k < grid_size; k++)
      if (vout_grid[k] <= vout_grid[k - 1])
        $fatal(1, "hv_rect_model: %s: VOUT grid does not rise", path);
    for (int k = 1; k < current_size; k++)
      if (current_grid[k] <= current_grid[k - 1])
        $fatal(1, "hv_rect_model: %s: current grid does not rise", path);
  endtask

  // ---------------------------------------------------------------------------
  // Interpolation, clamped at the grid ends
  // ---------------------------------------------------------------------------

  function automatic int segment(input real x, input int size, input int which);
    int k;
    k = 0;
    while (k < size - 2 && x > (which == 0 ? vout_grid[k + 1] : current_grid[k + 1]))
      k++;
    return k;
  endfunction

  function automatic real fraction(input real x, input real a, input real b);
    real f;
    f = (x - a) / (b - a);
    return f < 0.0 ? 0.0 : (f > 1.0 ? 1.0 : f);
  endfunction

  typedef enum {ICMP, QREV, ILEAK} term_t;

  function automatic real at_vout(input term_t term, input real v);
    int  k;
    real f, a, b;
    k = segment(v, grid_size, 0);
    f = fraction(v, vout_grid[k], vout_grid[k + 1]);
    case (term)
      ICMP:    begin a = icmp[k];  b = icmp[k + 1];  end
      QREV:    begin a = qrev[k];  b = qrev[k + 1];  end
      default: begin a = ileak[k]; b = ileak[k + 1]; end
    endcase
    return a + f * (b - a);
  endfunction

  typedef enum {RON_TABLE, PDROP_TABLE} table_t;

  function automatic real at_point(input table_t which, input real v, input real i);
    int  k, m;
    real f, g, a0, a1, b0, b1, low, high;
    k = segment(v, grid_size, 0);
    m = segment(i, current_size, 1);
    f = fraction(v, vout_grid[k], vout_grid[k + 1]);
    g = fraction(i, current_grid[m], current_grid[m + 1]);
    if (which == RON_TABLE) begin
      a0 = ron[k][m];       a1 = ron[k][m + 1];
      b0 = ron[k + 1][m];   b1 = ron[k + 1][m + 1];
    end else begin
      a0 = pdrop[k][m];     a1 = pdrop[k][m + 1];
      b0 = pdrop[k + 1][m]; b1 = pdrop[k + 1][m + 1];
    end
    low  = a0 + g * (a1 - a0);
    high = b0 + g * (b1 - b0);
    return low + f * (high - low);
  endfunction

  function automatic real pmos_drop(input real v, input real i);
    return at_point(PDROP_TABLE, v, i);
  endfunction

  // Switch drop: the current through Ron, which falls with current because
  // VN, the source side, sinks under VSS. While the comparator is early
  // (vos < 0) its loop holds the drain at -vos instead, so that floor applies.
  function automatic real switch_drop(input real v, input real i);
    real drop;
    drop = at_point(RON_TABLE, v, i) * i;
    return (-vos > drop) ? -vos : drop;
  endfunction

  // VOUT during conduction from its start at v_min: the transducer's charge
  // since t0, less the load's and less what CP takes as the drops change
  function automatic real output_at(input real t, input real ip, input real omega,
                                    input real v_min, input real drop_0);
    real charge, v, i;
    charge = ip / omega * ($cos(omega * t0) - $cos(omega * t)) - i_total * (t - t0);
    v = v_min + charge / (cout + cp);
    i = ip * $sin(omega * t);
    return v - cp * (switch_drop(v, i) + pmos_drop(v, i) - drop_0) / (cout + cp);
  endfunction

  // ---------------------------------------------------------------------------
  // Steady state at peak current ip and load iload
  // ---------------------------------------------------------------------------

  task automatic settle(input real ip, input real iload);
    real omega, half, v, v_next, t0_next, arg, rise, v_min, v_t0, i_t0, drop_0;
    real t, i, dt, v_out_t, v_bridge, energy, charge, area;

    omega  = 2.0 * PI * freq;
    half   = 0.5 / freq;
    solved = 0;
    v      = vout_grid[grid_size / 2];
    v_min  = v;

    for (int n = 0; n < ITERATIONS; n++) begin
      icmp_at  = at_vout(ICMP, v);
      qrev_at  = at_vout(QREV, v);
      ileak_at = at_vout(ILEAK, v);
      i_total  = iload + icmp_at + ileak_at;

      // (2) with the returned charge: CP is held through each conduction and
      // left at v_end when the current ends. The transducer's current feeds Q
      // back each half-cycle and swings CP Q later, so 4 f Q per cycle.
      v_end = (2.0 * ip / PI - i_total - 4.0 * freq * qrev_at) / (4.0 * cp * freq);
      if (v_end <= 0.0) return;

      // First start of conduction from (3) with no drops
      if (n == 0) begin
        arg = 1.0 - (2.0 * cp * v_end + qrev_at) * omega / ip;
        if (arg <= -1.0) return;
        t0 = $acos(arg) / omega;
      end
      // Conduction ends as the current falls through the table's lowest point
      vout_max = v_end - switch_drop(v_end, current_grid[0]) - pmos_drop(v_end, current_grid[0]);

      // (1) at the start of conduction: VOUT plus both drops at that current
      i_t0   = ip * $sin(omega * t0);
      drop_0 = switch_drop(v_min, i_t0) + pmos_drop(v_min, i_t0);

      // Output ripple: VOUT rises through conduction by what the bridge
      // delivers over the load, and falls back before the next one. CP
      // follows VOUT and the drops meanwhile, so it shares the charge.
      rise   = (ip / omega * (1.0 + $cos(omega * t0)) - cp * (v_end - vout_max - drop_0)
                - i_total * (half - t0)) / (cout + cp);
      v_min  = vout_max - rise;
      v_t0   = v_min + drop_0;

      // (3): CP swings from -v_end to v_t0 after the returned charge. Until
      // t0 settles, a start late in the half-cycle can ask for more swing than
      // the half-cycle gives, so it is held just short of the zero crossing.
      arg = 1.0 - (cp * (v_end + v_t0) + qrev_at) * omega / ip;
      t0_next = $acos(arg > -1.0 ? arg : -1.0 + 1e-9) / omega;

      // Mean VOUT over the half-cycle: the ripple's rise during conduction,
      // and a linear fall from vout_max to v_min before it
      dt   = (half - t0) / STEPS;
      area = 0.0;
      for (int k = 0; k < STEPS; k++) begin
        t = t0 + (k + 0.5) * dt;
        area += output_at(t, ip, omega, v_min, drop_0) * dt;
      end
      v_next = (area + t0 * 0.5 * (vout_max + v_min)) / half;
      if (v_next <= 0.0) return;

      if ($abs(v_next - v) < TOLERANCE && $abs(t0_next - t0) * omega * v < TOLERANCE) begin
        solved = 1;
        break;
      end
      v  = v + 0.5 * (v_next - v);
      t0 = t0 + 0.5 * (t0_next - t0);
    end
    if (!solved) return;

    vout      = v_next;
    vout_min  = v_min;
    t_conduct = half - t0;
    i_peak    = (t0 < half / 2.0) ? ip : i_t0;

    // Forward input power, as the harvest bench takes it: the bridge takes
    // the transducer's current less what CP needs to follow VP - VN, from
    // v_t0 to v_end, and drops both devices' voltage on top of VOUT.
    // Returned energy is a loss, not a credit.
    dt       = t_conduct / STEPS;
    energy   = 0.0;
    charge   = 0.0;
    vpe      = 0.0;
    for (int k = 0; k < STEPS; k++) begin
      t = t0 + (k + 0.5) * dt;
      i = ip * $sin(omega * t);
      v_out_t  = output_at(t, ip, omega, v_min, drop_0);
      v_bridge = v_out_t + switch_drop(v_out_t, i) + pmos_drop(v_out_t, i);
      if (v_bridge > vpe) vpe = v_bridge;
      energy += v_bridge * i * dt;
      charge += i * dt;
    end
    energy   -= 0.5 * cp * (v_end * v_end - v_t0 * v_t0);
    charge   -= cp * (v_end - v_t0);
    ron_at    = at_point(RON_TABLE, v_min, i_peak);
    vds_peak  = switch_drop(v_min, i_peak);
    vsd_peak  = pmos_drop(v_min, i_peak);
    i_forward = 2.0 * freq * charge;     // equals i_total + 2 f Q
    p_in      = 2.0 * freq * energy;
    p_out     = iload * vout;
    eta       = p_out / p_in;

    // (5) as printed, with v_end for VPE, for comparison
    eta_eq5 = iload * vout / (v_end * (2.0 * ip / PI - 4.0 * cp * v_end * freq));
  endtask

endmodule
