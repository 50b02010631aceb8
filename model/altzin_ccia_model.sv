// Real-number model of the altzin CCIA, its chopped DAC, track-and-hold and comparator.
`timescale 1ns / 1ps

module altzin_ccia_model (
    input  logic       chop,          // 1: phase 1, XP on INP
    input  logic       trk,
    input  logic       rst,
    input  logic       cmp,
    input  logic [6:0] dac,
    input  real        emf,           // bridge EMF, INP - INN
    input  real        source_ohm,    // bridge output resistance, differential
    input  real        sensor_farad,  // sensor capacitance from each output to ground
    output logic       dec,
    output real        oa,            // OAP - OAN
    output real        out,           // OUTP - OUTN
    output real        dem_integral   // running integral of OA times the chop polarity
);

  // PARAMETERS
  // Every value comes from the parameter file named by +model_params, which the
  // model bench writes from the netlist and the block runs at its corner.
  real c_in;                // X to VG, MIM array and wiring
  real c_fb;                // OA to VG, netlist
  real c_pfl;               // OA to the opposite X
  real c_x;                 // X to everything else, wiring
  real c_same;              // X to the same-side OA
  real c_opposite;          // X to the opposite-side OA
  real c_switch;            // chopper devices at X, from the chopper run
  real c_vg;                // VG wiring to fixed nets
  real dac_unit;            // C_u from the DAC run
  real dac_swing;           // vcalh - vcall
  real dac_offset_charge;   // DAC charge at mid-code that the units do not explain
  real gain;                // settled OA over the X swing
  real ota_gain;            // settled OA over the VG swing
  real loop_tau;            // first-order settling of OA after a chop edge
  real oa_offset;           // OA's unchopped differential after reset release
  real track_gain;          // held OUT over settled OA
  real out_offset;          // held OUT at zero residue
  real comparator_offset;   // OUT at which DEC turns to 1
  real inject_phase1;       // charge the chopper puts into X entering phase 1
  real inject_phase2;       // same, entering phase 2
  real short_ohm;           // INP to INN through the parked chopper
  real input_conductance;   // DC conductance at each X, from the chopper run's leakage

  // Derived from the above at load
  real c_dac;               // the 127 units on one VG
  real c_sigma;             // everything on one VG
  real c_fb_loop;           // feedback capacitance that the settled gain implies
  real c_xx;                // everything at one X
  real pfl_coupling;        // X charge per volt of OA, C_PFL + C_o - C_s
  real c_step;              // C_X seen in the first instant of an edge
  real pfl_step;            // PFL coupling in the first instant of an edge
  real ota_tau;             // OTA time constant that gives loop_tau in the loop
  real ota_offset;          // VG offset that gives oa_offset after release

  // STATE
  real    now_ns;           // time of the state below
  real    bridge;           // differential bridge output, which X follows
  real    vg_charge;        // charge on VG since release, VGP less VGN
  real    moved_charge;     // leakage and servo charge since release
  real    reset_level;      // OA and VG while shorted
  integer polarity;         // +1 in phase 1, -1 in phase 2
  logic   parked;
  integer code;
  real    emf_now, source_now, sensor_now;
  logic   trk_seen, cmp_seen;
  logic   loaded = 1'b0;

  // PARAMETER FILE
  // One "name value" pair a line, SI units; a missing or unknown name stops the run.
  task load_parameters(input string path);
    integer             handle, count;
    logic [8*32-1:0]    name;
    real                value;
    integer seen;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: can't open parameter file %s", path);
    seen = 0;
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count == 2) begin
        seen++;
        case (name)
          "c_in":              c_in = value;
          "c_fb":              c_fb = value;
          "c_pfl":             c_pfl = value;
          "c_x":               c_x = value;
          "c_same":            c_same = value;
          "c_opposite":        c_opposite = value;
          "c_switch":          c_switch = value;
          "c_vg":              c_vg = value;
          "dac_unit":          dac_unit = value;
          "dac_swing":         dac_swing = value;
          "dac_offset_charge": dac_offset_charge = value;
          "gain":              gain = value;
          "ota_gain":          ota_gain = value;
          "loop_tau":          loop_tau = value;
          "oa_offset":         oa_offset = value;
          "track_gain":        track_gain = value;
          "out_offset":        out_offset = value;
          "comparator_offset": comparator_offset = value;
          "inject_phase1":     inject_phase1 = value;
          "inject_phase2":     inject_phase2 = value;
          "short_ohm":         short_ohm = value;
          "input_conductance": input_conductance = value;
          default: $fatal(1, "model: unknown parameter %s in %s", name, path);
        endcase
      end else if (count != -1) $fatal(1, "model: unreadable line in %s", path);
    end
    $fclose(handle);
    if (seen != 22) $fatal(1, "model: %0d of 22 parameters in %s", seen, path);
    if (c_in <= 0 || c_fb <= 0 || gain <= 1 || ota_gain <= gain || loop_tau <= 0 || short_ohm <= 0)
      $fatal(1, "model: a capacitance, gain, time or resistance in %s is not positive", path);

    c_dac        = 127.0 * dac_unit;
    c_sigma      = c_in + c_fb + c_dac + c_vg;
    c_fb_loop    = c_in / gain - c_sigma / ota_gain;
    c_xx         = c_in + c_x + c_switch + c_pfl + c_same + c_opposite;
    pfl_coupling = c_pfl + c_opposite - c_same;
    c_step       = c_xx - c_in * c_in / c_sigma;
    pfl_step     = pfl_coupling - c_in * c_fb_loop / c_sigma;
    ota_tau      = loop_tau * (1.0 + ota_gain * c_fb_loop / c_sigma);
    ota_offset   = oa_offset * (1.0 + ota_gain) / ota_gain;
    if (c_fb_loop <= 0) $fatal(1, "model: the gain in %s needs more than C_IN / gain of feedback", path);
    loaded       = 1'b1;
  endtask

  // DERIVED FIGURES
  // Residual input capacitance of the settled circuit, and the input impedance:
  // 1/(2 f_chop C_res) beside the DC conductance of the two X nodes in series.
  function real c_res();
    return c_xx - gain * (pfl_coupling + c_in / ota_gain);
  endfunction

  function real zin_ohm(input real phase_seconds);
    return 1.0 / (c_res() / phase_seconds + 0.5 * input_conductance);
  endfunction

  // Bridge offset that code c nulls: C_IN x = -u at zero residue
  function real dac_charge(input integer c);
    return 2.0 * (127 - 2 * c) * dac_unit * dac_swing + dac_offset_charge;
  endfunction

  function real null_volts(input integer c);
    return -dac_charge(c) / (2.0 * c_in);
  endfunction

  // LEAKAGE AND SERVO
  // Currents into VGP and VGN, and the servo's differential current. The gate
  // currents of the pair and the sinks are not characterised here and the DC
  // servo's design is not final, so all three are zero. Whatever they return is
  // integrated into moved_charge at every event.
  function real leakage_p(input real vg_diff, input real oa_diff);
    return 0.0;
  endfunction

  function real leakage_n(input real vg_diff, input real oa_diff);
    return 0.0;
  endfunction

  function real servo_current(input real oa_diff);
    return 0.0;
  endfunction

  // PHASE DYNAMICS
  // Between events the bridge node b (with X on it) and OA obey, per side,
  //   d/dt [C_sens b + C_xx b - s C_IN g + s k a] = (e - b) / R_p - G_x b
  //   tau_o da/dt = -A (g - g_os) - a
  //   C_sigma g = Q_vg + s C_IN b + C_FB' a + s U
  // with s the chop polarity, U half the DAC's charge swing, G_x the DC
  // conductance at each X and C_FB' the feedback that the settled gain implies. Eliminating g leaves a linear pair
  // in (b, a), solved exactly over each interval.
  function real dac_half(input integer c);
    return 0.5 * dac_charge(c);
  endfunction

  function real vg_now(input real b, input real a);
    if (parked) return reset_level;
    return (vg_charge + moved_charge + polarity * c_in * b + c_fb_loop * a + polarity * dac_half(code)) / c_sigma;
  endfunction

  // exp(M t) of a 2 x 2 matrix, by its eigenvalues
  task expm2(input real m11, input real m12, input real m21, input real m22, input real t,
             output real e11, output real e12, output real e21, output real e22);
    real mu, disc, root, l1, l2, x1, x2, w, c, s, scale;
    mu   = 0.5 * (m11 + m22);
    disc = 0.25 * (m11 - m22) * (m11 - m22) + m12 * m21;
    if (disc > 1e-12 * mu * mu) begin
      root = $sqrt(disc);
      l1 = mu - root;
      l2 = (m11 * m22 - m12 * m21) / l1;
      x1 = $exp(l1 * t);
      x2 = $exp(l2 * t);
      e11 = (x1 * (m11 - l2) - x2 * (m11 - l1)) / (l1 - l2);
      e12 = (x1 - x2) * m12 / (l1 - l2);
      e21 = (x1 - x2) * m21 / (l1 - l2);
      e22 = (x1 * (m22 - l2) - x2 * (m22 - l1)) / (l1 - l2);
    end else if (disc < -1e-12 * mu * mu) begin
      w = $sqrt(-disc);
      scale = $exp(mu * t);
      c = $cos(w * t);
      s = $sin(w * t) / w;
      e11 = scale * (c + s * (m11 - mu));
      e12 = scale * s * m12;
      e21 = scale * s * m21;
      e22 = scale * (c + s * (m22 - mu));
    end else begin
      scale = $exp(mu * t);
      e11 = scale * (1.0 + t * (m11 - mu));
      e12 = scale * t * m12;
      e21 = scale * t * m21;
      e22 = scale * (1.0 + t * (m22 - mu));
    end
  endtask

  // Advance b and OA by dt seconds with the present polarity, code and source.
  task advance(input real dt);
    real m11, m12, m21, m22, f1, f2, det, b_ss, a_ss, e11, e12, e21, e22;
    real db, da, ia, r, a_start, decay;
    if (dt <= 0.0) return;

    if (parked) begin
      // Both chopper phases on: the inputs are shorted through short_ohm
      r = 0.5 * source_now;
      if (r > 0.0 && sensor_now > 0.0) begin
        b_ss   = emf_now * short_ohm / (short_ohm + source_now);
        bridge = b_ss + (bridge - b_ss) * $exp(-dt * (1.0 / r + 2.0 / short_ohm) / sensor_now);
      end else bridge = emf_now * short_ohm / (short_ohm + source_now);
      oa = reset_level;
      dem_integral += -polarity * oa * dt;
      return;
    end

    moved_charge += (leakage_p(vg_now(bridge, oa), oa) - leakage_n(vg_now(bridge, oa), oa)
                     + servo_current(oa)) * dt;

    m21 = -ota_gain * polarity * c_in / (c_sigma * ota_tau);
    m22 = -(1.0 + ota_gain * c_fb_loop / c_sigma) / ota_tau;
    f2  = ota_gain * (ota_offset - (vg_charge + moved_charge + polarity * dac_half(code)) / c_sigma) / ota_tau;

    if (source_now <= 0.0) begin
      // Ideal source: X follows the EMF and only OA settles. The residue is
      // formed first, so that a bridge exactly at a code's null gives OA of zero.
      bridge  = emf_now;
      a_ss    = ota_gain * (-polarity * c_in * (bridge - null_volts(code)) + c_sigma * ota_offset
                            - vg_charge - moved_charge) / (c_sigma * ota_tau) / -m22;
      a_start = oa;
      decay   = $exp(m22 * dt);
      oa      = a_ss + (a_start - a_ss) * decay;
      dem_integral += -polarity * (a_ss * dt + (a_start - a_ss) * (decay - 1.0) / m22);
      return;
    end

    r   = 0.5 * source_now;
    m11 = -(1.0 / r + input_conductance) / (sensor_now + c_step) - polarity * pfl_step * m21 / (sensor_now + c_step);
    m12 = -polarity * pfl_step * m22 / (sensor_now + c_step);
    f1  = emf_now / (r * (sensor_now + c_step)) - polarity * pfl_step * f2 / (sensor_now + c_step);

    det  = m11 * m22 - m12 * m21;
    b_ss = -(m22 * f1 - m12 * f2) / det;
    a_ss = -(m11 * f2 - m21 * f1) / det;
    db   = bridge - b_ss;
    da   = oa - a_ss;

    expm2(m11, m12, m21, m22, dt, e11, e12, e21, e22);

    // Integral of exp(M t) over dt is M^-1 (exp(M dt) - I)
    ia = (-m21 * ((e11 - 1.0) * db + e12 * da) + m11 * (e21 * db + (e22 - 1.0) * da)) / det;
    dem_integral += -polarity * (a_ss * dt + ia);

    bridge = b_ss + e11 * db + e12 * da;
    oa     = a_ss + e21 * db + e22 * da;
  endtask

  // CHARGE BALANCE AT AN EDGE
  // The bridge node and the X node that the chopper now joins to it share their
  // charge; VG's charge and OA stay as they were. Any change of polarity, code or
  // park state is one such redistribution.
  task switch_to(input integer new_polarity, input integer new_code, input logic new_parked);
    real x_charge, group;
    logic joined;

    if (new_parked) begin
      parked      = 1'b1;
      polarity    = new_polarity;
      code        = new_code;
      reset_level = ota_offset * ota_gain / (1.0 + ota_gain);
      oa          = reset_level;
      return;
    end

    if (parked) begin
      // RESET RELEASE
      // VG keeps the charge of the reset state: X parked at the midpoint, the
      // DAC parked and OA shorted to VG, whatever the chop polarity (design
      // review R1).
      vg_charge    = (c_sigma - c_fb_loop) * reset_level;
      moved_charge = 0.0;
      x_charge     = (pfl_coupling - c_in) * reset_level;
      joined       = 1'b1;
      parked       = 1'b0;
    end else begin
      x_charge = c_xx * polarity * bridge - c_in * vg_now(bridge, oa) + pfl_coupling * oa;
      joined   = new_polarity != polarity;
    end

    group = sensor_now * bridge + new_polarity * x_charge;
    if (joined) group += new_polarity > 0 ? inject_phase1 : inject_phase2;

    polarity = new_polarity;
    code     = new_code;
    if (source_now <= 0.0) bridge = emf_now;
    else bridge = (group - polarity * pfl_step * oa
                   + c_in * (polarity * (vg_charge + moved_charge) + dac_half(code)) / c_sigma)
                  / (sensor_now + c_step);
  endtask

  // EVENTS
  // Every input change first carries the state to the present, then applies the
  // change. At a chop edge TRK has fallen in the same step, so OUT holds the value
  // from before the edge, as the demodulator holds before the chopper turns.
  function real tracked_out();
    return track_gain * (-polarity * oa) + out_offset;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
    load_parameters(path);
    now_ns       = 0.0;
    bridge       = 0.0;
    vg_charge    = 0.0;
    moved_charge = 0.0;
    polarity     = 1;
    parked       = 1'b1;
    code         = 64;
    dem_integral = 0.0;
    reset_level  = ota_offset * ota_gain / (1.0 + ota_gain);
    oa           = reset_level;
    out          = out_offset;
    dec          = 1'b0;
    trk_seen     = 1'b0;
    cmp_seen     = 1'b0;
    emf_now      = 0.0;
    source_now   = 0.0;
    sensor_now   = 0.0;
  end

  always @(chop or trk or rst or cmp or dac or emf or source_ohm or sensor_farad) begin
    #0;
    if (loaded) update();
  end

  task update();
    integer new_polarity, new_code;
    logic   new_parked;

    advance(($realtime - now_ns) * 1e-9);
    now_ns = $realtime;

    if (trk_seen && !trk) out = tracked_out();
    trk_seen = trk;

    new_polarity = chop ? 1 : -1;
    new_code     = $isunknown(dac) ? code : int'(dac);
    new_parked   = rst !== 1'b0;
    if (new_polarity != polarity || new_code != code || new_parked != parked)
      switch_to(new_polarity, new_code, new_parked);

    emf_now    = emf;
    source_now = source_ohm;
    sensor_now = sensor_farad;

    if (trk) out = tracked_out();

    if (!cmp_seen && cmp) dec = out > comparator_offset;
    cmp_seen = cmp;
  endtask

endmodule
