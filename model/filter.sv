// Loop filter
`timescale 1ns/1fs

module model_filter (
  input  real current,
  input  real conductance,
  input  real target,
  output real vctrl,
  output int  tick
);

  // Sample the exact solution this often while it moves
  // The oscillator integrates its phase between these samples.
  localparam real ACTIVE_TICK_NS = 0.25;
  localparam real IDLE_TICK_NS = 2.0;

  real r1;
  real c1;
  real c2;
  real vc;
  real vz;
  real stamp_ns;
  real applied_current;
  real applied_conductance;
  real applied_target;

  initial begin
    r1 = model_params::get("r1");
    c1 = model_params::get("c1");
    c2 = model_params::get("c2") + model_params::get("cvar") + model_params::get("cload");
    vc = 0.0;
    vz = 0.0;
    stamp_ns = 0.0;
    applied_current = 0.0;
    applied_conductance = 0.0;
    applied_target = 0.0;
    vctrl = 0.0;
    tick = 0;
  end

  // Solve the filter exactly over dt seconds of constant input
  // vc sits on C2, the varactors and the load of the pump and window comparator, vz on C1 behind R1,
  // and the pump adds i and a conductance g to vt.
  // Without g the charge grows linearly and vc - vz relaxes with one time constant. With g both
  // eigenvalues of the 2x2 system are real and negative, so the matrix exponential is taken in closed form.
  // Icarus functions take inputs only, so the result goes in end_vc and end_vz.
  real end_vc;
  real end_vz;

  function automatic void evolve(real dt, real i, real g, real vt, real v_c, real v_z);
    real tau;
    real charge;
    real diff;
    real diff_end;
    real a11, a12, a21, a22;
    real trace, det, root, l1, l2, e1, e2;
    real x1, x2, v_end;
    end_vc = v_c;
    end_vz = v_z;
    if (dt <= 0.0) return;
    if (g <= 0.0) begin
      tau = r1 * c1 * c2 / (c1 + c2);
      charge = c2 * v_c + c1 * v_z + i * dt;
      diff = v_c - v_z;
      diff_end = i * tau / c2 + (diff - i * tau / c2) * $exp(-dt / tau);
      end_vc = (charge + c1 * diff_end) / (c1 + c2);
      end_vz = (charge - c2 * diff_end) / (c1 + c2);
    end else begin
      a11 = -(1.0 / r1 + g) / c2;
      a12 = 1.0 / (r1 * c2);
      a21 = 1.0 / (r1 * c1);
      a22 = -1.0 / (r1 * c1);
      trace = a11 + a22;
      det = a11 * a22 - a12 * a21;
      root = $sqrt(trace * trace / 4.0 - det);
      l1 = trace / 2.0 + root;
      l2 = trace / 2.0 - root;
      e1 = $exp(l1 * dt);
      e2 = $exp(l2 * dt);
      v_end = vt + i / g;
      x1 = v_c - v_end;
      x2 = v_z - v_end;
      end_vc = v_end + (e1 * ((a11 - l2) * x1 + a12 * x2) - e2 * ((a11 - l1) * x1 + a12 * x2)) / (l1 - l2);
      end_vz = v_end + (e1 * (a21 * x1 + (a22 - l2) * x2) - e2 * (a21 * x1 + (a22 - l1) * x2)) / (l1 - l2);
    end
  endfunction

  // Control voltage at any later time, for monitors
  function automatic real value_at(real time_ns);
    evolve((time_ns - stamp_ns) * 1.0e-9, applied_current, applied_conductance, applied_target, vc, vz);
    return end_vc;
  endfunction

  task automatic advance();
    evolve(($realtime - stamp_ns) * 1.0e-9, applied_current, applied_conductance, applied_target, vc, vz);
    vc = end_vc;
    vz = end_vz;
    stamp_ns = $realtime;
    applied_current = current;
    applied_conductance = conductance;
    applied_target = target;
    vctrl = vc;
    tick = tick + 1;
  endtask

  // Set both capacitor voltages, for a run that starts in lock
  task automatic preload(real v_c, real v_z);
    advance();
    vc = v_c;
    vz = v_z;
    vctrl = vc;
    tick = tick + 1;
  endtask

  function automatic bit moving();
    return applied_conductance > 0.0 || (applied_current > 1.0e-7 || applied_current < -1.0e-7)
           || (vc - vz > 1.0e-5 || vz - vc > 1.0e-5);
  endfunction

  initial begin
    #0;
    forever begin
      fork
        #(moving() ? ACTIVE_TICK_NS : IDLE_TICK_NS);
        @(current or conductance or target);
      join_any
      disable fork;
      advance();
    end
  end

endmodule
