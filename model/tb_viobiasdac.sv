`timescale 1ns/1ps

module tb_viobiasdac #(parameter CORNER = "tt");
  logic [4:0] d;
  logic rng, pd;
  real iout, iout_nk;
  integer fails = 0;
  integer xz_events = 0;

  viobiasdac #(.CORNER(CORNER)) dut (
    .D4(d[4]), .D3(d[3]), .D2(d[2]), .D1(d[1]), .D0(d[0]),
    .RANGE(rng), .PD(pd), .IOUT(iout));

  // a corner with no constants
  viobiasdac #(.CORNER("nokit")) dut_nk (
    .D4(d[4]), .D3(d[3]), .D2(d[2]), .D1(d[1]), .D0(d[0]),
    .RANGE(rng), .PD(pd), .IOUT(iout_nk));

  function automatic real target(integer r, integer c);
    return dut.off[r] + c * dut.lsb[r];
  endfunction

  function automatic bit is_nan(real x);
    return x != x;
  endfunction

  task automatic check(bit ok, string what);
    if (!ok) begin
      fails = fails + 1;
      $display("FAIL %s: %s (IOUT = %g A at %0t)", CORNER, what, iout, $time);
    end
  endtask

  function automatic bit near(real a, real b, real rel);
    real m;
    m = (b < 0 ? -b : b) * rel + 1e-15;
    return (a - b <= m) && (b - a <= m);
  endfunction

  task automatic settle(integer r);
    #(25.0 * dut.tau_ns[r] + 20.0);
  endtask

  integer r, c, k;
  real t0, t_exp, t_last, fin, ipd_seen, i_prev, i_old, i_new, i_tau;
  bit mono;
  logic [6:0] pins;
  logic [6:0] saved;

  initial begin
    d = 5'd0; rng = 1'b0; pd = 1'b1;
    #100;

    // constants exist and are sane
    for (r = 0; r < 2; r = r + 1) begin
      check(dut.lsb[r] > 0 && dut.tau_ns[r] > 0 && dut.td_ns[r] >= 0 && dut.off[r] >= 0,
            $sformatf("range %0d constants", r));
    end
    check(dut.lsb[1] > 4.0 * dut.lsb[0], "high range LSB above 4x the low range's");
    check(is_nan(iout_nk), "an unknown corner gives nan");

    for (r = 0; r < 2; r = r + 1) begin
      // PD on: the power-down current at once
      pd = 1'b1; rng = r[0]; d = 5'd31;
      #1;
      check(near(iout, dut.ipd[r], 1e-9), $sformatf("range %0d power-down current", r));
      #1000;

      // wake-up: dead time, then a monotonic rise to 1%
      fin = target(r, 31);
      t_exp = dut.td_ns[r] + dut.tau_ns[r] * $ln(100.0);
      pd = 1'b0;
      t0 = $realtime;
      t_last = t0;
      mono = 1'b1;
      i_prev = iout;
      ipd_seen = iout;
      repeat (integer'(t_exp * 3.0) + 100) begin
        #1;
        if ($realtime - t0 < dut.td_ns[r] - 1.0 && !near(iout, ipd_seen, 1e-9)) mono = 1'b0;
        if (iout < i_prev) mono = 1'b0;
        i_prev = iout;
        if ((iout - fin > 0.01 * fin) || (fin - iout > 0.01 * fin)) t_last = $realtime;
      end
      check(mono, $sformatf("range %0d wake-up holds through the dead time and rises monotonically", r));
      check(t_last - t0 >= t_exp - 1.0 && t_last - t0 <= t_exp + dut.STEP_NS + 1.0,
            $sformatf("range %0d time to 1%%: %.1f ns, expected %.1f ns", r, t_last - t0, t_exp));
      settle(r);
      check(near(iout, fin, 1e-9), $sformatf("range %0d full scale after wake-up", r));

      // every code
      for (c = 0; c < 32; c = c + 1) begin
        d = c[4:0];
        settle(r);
        check(near(iout, target(r, c), 1e-9), $sformatf("range %0d code %0d", r, c));
      end

      // code change while awake: no dead time, one time constant to 1/e
      d = 5'd4;
      settle(r);
      i_old = iout;
      i_new = target(r, 27);
      d = 5'd27;
      // the output is stepped: its last update lies in (tau, tau + STEP]
      #(dut.tau_ns[r] + dut.STEP_NS + 0.5);
      i_tau = i_new + (i_old - i_new) * $exp(-1.0);
      i_prev = i_new + (i_old - i_new) * $exp(-(dut.tau_ns[r] + dut.STEP_NS + 0.5) / dut.tau_ns[r]);
      check(iout >= i_tau && iout <= i_prev, $sformatf("range %0d code step after one time constant", r));
      settle(r);
      check(near(iout, i_new, 1e-9), $sformatf("range %0d code step final", r));
    end

    // range change while awake settles to the other range's value
    rng = 1'b0; d = 5'd20;
    settle(1);
    rng = 1'b1;
    settle(1);
    check(near(iout, target(1, 20), 1e-9), "range change low to high");

    // a code change inside the dead time keeps the dead time (corners with one)
    if (dut.td_ns[0] > 2.0) begin
      pd = 1'b1; rng = 1'b0; d = 5'd31;
      #1000;
      pd = 1'b0;
      #(dut.td_ns[0] / 2.0);
      d = 5'd9;
      #(dut.td_ns[0] / 2.0 - 0.5);
      check(near(iout, dut.ipd[0], 1e-9), "code change inside the dead time keeps the power-down current");
      settle(0);
      check(near(iout, target(0, 9), 1e-9), "code change inside the dead time: final");
    end

    // X and Z on each input: nan, then a clean wake-up once known again
    for (k = 0; k < 7; k = k + 1) begin
      for (integer v = 0; v < 2; v = v + 1) begin
        pins = {pd, rng, d};
        saved = pins;
        pins[k] = v ? 1'bz : 1'bx;
        {pd, rng, d} = pins;
        xz_events = xz_events + 1;
        #5;
        check(is_nan(iout), $sformatf("pin %0d at %s gives nan", k, v ? "z" : "x"));
        {pd, rng, d} = saved;
        #(dut.td_ns[0] + dut.td_ns[1]);
        settle(0);
        settle(1);
        check(near(iout, target(rng, d), 1e-6), $sformatf("pin %0d known again", k));
      end
    end

    $display("tb_viobiasdac %s: %0d unknown-input events, %0d failures", CORNER, xz_events, fails);
    if (fails != 0) $fatal(1, "tb_viobiasdac %s: %0d checks failed", CORNER, fails);
    $finish;
  end
endmodule
