// ==============================================================================
// hv_rect_model_run.sv  Rectifier model at one point or over load
// ==============================================================================

`timescale 1ns/1ps

module hv_rect_model_run;

  hv_rect_model model ();

  string params;
  real   ip, iload, step, vout_floor;
  int    sweep;

  task automatic report();
    $display("vpe_v = %.6f", model.vpe);
    $display("t0_ms = %.6f", 1e3 * model.t0);
    $display("t_conduct_ms = %.6f", 1e3 * model.t_conduct);
    $display("i_peak_ua = %.6f", 1e6 * model.i_peak);
    $display("vds_peak_mv = %.6f", 1e3 * model.vds_peak);
    $display("vsd_peak_mv = %.6f", 1e3 * model.vsd_peak);
    $display("vout_v = %.6f", model.vout);
    $display("vout_min_v = %.6f", model.vout_min);
    $display("vout_max_v = %.6f", model.vout_max);
    $display("v_end_v = %.6f", model.v_end);
    $display("ron_ohm = %.6f", model.ron_at);
    $display("icmp_ua = %.6f", 1e6 * model.icmp_at);
    $display("qhalf_nc = %.6f", 1e9 * model.qrev_at);
    $display("ileak_ua = %.6f", 1e6 * model.ileak_at);
    $display("ifwd_ua = %.6f", 1e6 * model.i_forward);
    $display("pin_uw = %.6f", 1e6 * model.p_in);
    $display("veff_pct = %.6f", 100.0 * model.vout / model.vpe);
    $display("eta_eq5_pct = %.6f", 100.0 * model.eta_eq5);
    $display("eta_pct = %.6f", 100.0 * model.eta);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "hv_rect_model_run: no +params=FILE");
    if (!$value$plusargs("ip=%f", ip)) $fatal(1, "hv_rect_model_run: no +ip=A");
    model.load(params);

    // One point
    if (!$value$plusargs("sweep=%d", sweep)) sweep = 0;
    if (!sweep) begin
      if (!$value$plusargs("iload=%f", iload)) $fatal(1, "hv_rect_model_run: no +iload=A");
      model.settle(ip, iload);
      if (!model.solved) $fatal(1, "hv_rect_model_run: no steady state at %g A", iload);
      report();
      $finish;
    end

    // Load sweep from light load down to the VOUT floor
    if (!$value$plusargs("step=%f", step)) step = 1e-6;
    if (!$value$plusargs("floor=%f", vout_floor)) vout_floor = 0.6;
    $display("# iload_ua vout_v vpe_v t_conduct_ms icmp_ua qhalf_nc pin_uw eta_pct");
    for (iload = step; iload < ip; iload += step) begin
      model.settle(ip, iload);
      if (!model.solved || model.vout < vout_floor) break;
      $display("point %.3f %.6f %.6f %.6f %.6f %.6f %.6f %.6f", 1e6 * iload, model.vout,
               model.vpe, 1e3 * model.t_conduct, 1e6 * model.icmp_at, 1e9 * model.qrev_at,
               1e6 * model.p_in, 100.0 * model.eta);
    end
    $finish;
  end

endmodule
