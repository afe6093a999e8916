// Real-number model of the analog core (follower, ring and level shifters).
// vin plus the follower's input-referred noise passes through the follower's
// closed-loop bandwidth and measured DC transfer g (one per mode) to vring, and a
// term in the square of vring's slope is added. The ring's phase, in edges,
// integrates 22 times the tuning curve f(vring), and each tap clock edge leaves when
// the phase reaches that edge's measured phase, one shifter delay and one tap-clock
// latency later. Every number comes from the parameter file, which the model
// testbench writes from this corner's transistor runs.
//
//   vin_f' = 2 pi f_bw (vin + n(t) - vin_f)
//   vring  = g(vin_f) + kappa (d g(vin_f) / dt)^2
//   phi'   = 22 f(vring)
//
// The slope term is the follower's own product. The loop's compensation current
// charges vring's capacitors through M1, and M1's VSG bends with its current. kappa
// is measured with two tones on the transistor core (benches/model_twotone.spice).

module nave_tally_core_model (
  input  real         vin,
  input  logic        run,
  input  logic        slow,
  output logic [10:0] ck
);

  timeunit 1ns;
  timeprecision 1fs;

  localparam int Edges  = 22;
  localparam int Points = 9;
  localparam real Pi    = 3.14159265358979;
  localparam real Band [2] = '{6.25e6, 1.5625e6};

  // Parameters
  real step;
  real bandwidth [2];
  real noise_density [2];
  longint unsigned random_state;
  real transfer_vin [Points], transfer_vring [2][Points], transfer_curve [2][Points];
  real tuning_vring [Points], tuning_hz [Points], tuning_curve [Points];
  real edge_phase [Edges];
  real edge_delay [Edges];
  real tap_latency [11];
  real kappa [2];
  real slope_limit [2];

  // State
  real vin_noisy;
  real vin_filtered;
  real vin_before;
  real vring_static;
  real vring_slope;
  real vring;
  real frequency;
  real phase;

  // Natural cubic spline: second derivatives at the knots
  function automatic void spline_prepare(input real x [Points], input real y [Points],
                                         output real curve [Points]);
    real scratch [Points];
    real ratio, pivot;
    curve[0]   = 0.0;
    scratch[0] = 0.0;
    for (int i = 1; i < Points - 1; i++) begin
      ratio      = (x[i] - x[i-1]) / (x[i+1] - x[i-1]);
      pivot      = ratio * curve[i-1] + 2.0;
      curve[i]   = (ratio - 1.0) / pivot;
      scratch[i] = (y[i+1] - y[i]) / (x[i+1] - x[i]) - (y[i] - y[i-1]) / (x[i] - x[i-1]);
      scratch[i] = (6.0 * scratch[i] / (x[i+1] - x[i-1]) - ratio * scratch[i-1]) / pivot;
    end
    curve[Points-1] = 0.0;
    for (int i = Points - 2; i >= 0; i--) curve[i] = curve[i] * curve[i+1] + scratch[i];
  endfunction

  // Spline value, straight beyond the end knots
  function automatic real spline(input real x [Points], input real y [Points],
                                 input real curve [Points], input real at);
    int  low;
    real width, a, b;
    if (at <= x[0])
      return y[0] + (at - x[0]) * ((y[1] - y[0]) / (x[1] - x[0]) - (x[1] - x[0]) * curve[1] / 6.0);
    if (at >= x[Points-1])
      return y[Points-1] + (at - x[Points-1]) * ((y[Points-1] - y[Points-2]) / (x[Points-1] - x[Points-2])
             + (x[Points-1] - x[Points-2]) * curve[Points-2] / 6.0);
    low = 0;
    while (at > x[low+1]) low++;
    width = x[low+1] - x[low];
    a = (x[low+1] - at) / width;
    b = 1.0 - a;
    return a * y[low] + b * y[low+1]
           + ((a * a * a - a) * curve[low] + (b * b * b - b) * curve[low+1]) * width * width / 6.0;
  endfunction

  // Seeded Gaussian noise (xorshift64 and Box-Muller)
  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * Pi * uniform());
  endfunction

  // Parameter file
  // Each line starts with a key or a comment (#); the file must hold every key.
  initial begin
    string path, key;
    int    file, found, index, seen;
    real   first, second;

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "core model: no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "core model: cannot open %s", path);
    seen = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", key);
      if (found != 1) break;
      if (key.substr(0, 0) == "#") begin
        found = $fgets(key, file);
        continue;
      end
      case (key)
        "step_ns": begin
          found = $fscanf(file, "%f", step);
          seen |= 1;
        end
        "bandwidth_hz": begin
          found = $fscanf(file, "%f %f", bandwidth[0], bandwidth[1]);
          seen |= 2;
        end
        "noise_v_per_root_hz": begin
          found = $fscanf(file, "%f %f", noise_density[0], noise_density[1]);
          seen |= 4;
        end
        "seed": begin
          found = $fscanf(file, "%d", random_state);
          seen |= 8;
        end
        "transfer": begin
          for (int i = 0; i < Points; i++)
            found = $fscanf(file, "%f %f %f", transfer_vin[i], transfer_vring[0][i], transfer_vring[1][i]);
          seen |= 16;
        end
        "tuning": begin
          for (int i = 0; i < Points; i++) found = $fscanf(file, "%f %f", tuning_vring[i], tuning_hz[i]);
          seen |= 32;
        end
        "edges": begin
          for (int e = 0; e < Edges; e++) begin
            found = $fscanf(file, "%d %f %f", index, first, second);
            if (found != 3 || index != e) $fatal(1, "core model: edge line %0d of %s is wrong", e, path);
            edge_phase[e] = first;
            edge_delay[e] = second;
          end
          seen |= 64;
        end
        "latency_ns": begin
          for (int k = 0; k < 11; k++) found = $fscanf(file, "%f", tap_latency[k]);
          seen |= 128;
        end
        "twotone_kappa_s2_per_v": begin
          found = $fscanf(file, "%f %f", kappa[0], kappa[1]);
          seen |= 256;
        end
        default: $fatal(1, "core model: unknown key %s in %s", key, path);
      endcase
      if (found < 1) $fatal(1, "core model: cannot read the values of %s in %s", key, path);
    end
    $fclose(file);
    if (seen != 511) $fatal(1, "core model: %s lacks keys (mask %0d)", path, seen);
    if (step <= 0.0 || random_state == 0) $fatal(1, "core model: step and seed must be positive");
    for (int i = 1; i < Points; i++)
      if (transfer_vin[i] <= transfer_vin[i-1] || tuning_vring[i] <= tuning_vring[i-1])
        $fatal(1, "core model: transfer and tuning points must rise");

    spline_prepare(transfer_vin, transfer_vring[0], transfer_curve[0]);
    spline_prepare(transfer_vin, transfer_vring[1], transfer_curve[1]);
    spline_prepare(tuning_vring, tuning_hz, tuning_curve);

    // Steepest full-scale sine in each band. kappa was measured with in-band tones,
    // and a step would square a slope many times that, so the slope is held there.
    for (int mode = 0; mode < 2; mode++)
      slope_limit[mode] = Pi * Band[mode] * (transfer_vring[mode][Points-1] - transfer_vring[mode][0]);
    vin_filtered = vin;
    phase        = 0.0;
    ck           = held_levels();
  end

  // Tap clock levels at phase 0: each follows whichever of its two edges came last
  function automatic logic [10:0] held_levels();
    logic [10:0] levels;
    for (int k = 0; k < 11; k++) levels[k] = edge_phase[2*k] > edge_phase[2*k+1];
    return levels;
  endfunction

  // Follower
  // One pole at the closed-loop bandwidth. The noise is white at the density that
  // .noise gives over the band, sampled once a step. Both ends of the slope use the
  // present mode's table, so that a mode change is not read as a jump in vring.
  always begin
    #(step);
    vin_noisy    = vin + noise_density[slow] / $sqrt(2.0 * step * 1e-9) * gaussian();
    vin_before   = vin_filtered;
    vin_filtered = vin_filtered + (1.0 - $exp(-2.0 * Pi * bandwidth[slow] * step * 1e-9)) * (vin_noisy - vin_filtered);
    vring_static = spline(transfer_vin, transfer_vring[slow], transfer_curve[slow], vin_filtered);
    vring_slope  = (vring_static - spline(transfer_vin, transfer_vring[slow], transfer_curve[slow], vin_before))
                   / (step * 1e-9);
    if (vring_slope > slope_limit[slow]) vring_slope = slope_limit[slow];
    if (vring_slope < -slope_limit[slow]) vring_slope = -slope_limit[slow];
    vring        = vring_static + kappa[slow] * vring_slope * vring_slope;
  end

  // Ring phase and tap clock edges
  // An edge's crossing time is interpolated inside the step, and its clock level
  // is set after the shifter delay and the tap's clock latency.
  always begin
    real advance, previous, reached, crossing, fraction;
    #(step);
    if (!run) begin
      phase = 0.0;
      ck    = held_levels();
    end else begin
      frequency = spline(tuning_vring, tuning_hz, tuning_curve, vring);
      advance   = Edges * frequency * step * 1e-9;
      previous    = phase;
      reached     = phase + advance;
      for (int e = 0; e < Edges; e++) begin
        crossing = edge_phase[e] < previous ? edge_phase[e] + Edges : edge_phase[e];
        if (crossing >= previous && crossing < reached) begin
          fraction = (crossing - previous) / advance;
          fork
            automatic int  tap   = e / 2;
            automatic bit  level = (e % 2 == 0);
            automatic real wait_ns = (fraction - 1.0) * step + edge_delay[e] + tap_latency[tap];
            begin
              #(wait_ns) ck[tap] = level;
            end
          join_none
        end
      end
      phase = reached >= Edges ? reached - Edges : reached;
    end
  end

endmodule
