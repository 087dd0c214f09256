`timescale 1ns/1ps

module tb_viobiasdac #(parameter CORNER = "tt");
  logic [4:0] da, db;
  logic rga, rgb, pda, pdb;
  real ia, ib, ia_nk, ib_nk;
  integer fails = 0;
  integer xz_events = 0;

  viobiasdac #(.CORNER(CORNER)) dut (
    .IOUT_A(ia), .D4_A(da[4]), .D3_A(da[3]), .D2_A(da[2]), .D1_A(da[1]), .D0_A(da[0]), .RANGE_A(rga), .PD_A(pda),
    .IOUT_B(ib), .D4_B(db[4]), .D3_B(db[3]), .D2_B(db[2]), .D1_B(db[1]), .D0_B(db[0]), .RANGE_B(rgb), .PD_B(pdb));

  // a corner with no constants
  viobiasdac #(.CORNER("nokit")) dut_nk (
    .IOUT_A(ia_nk), .D4_A(da[4]), .D3_A(da[3]), .D2_A(da[2]), .D1_A(da[1]), .D0_A(da[0]), .RANGE_A(rga), .PD_A(pda),
    .IOUT_B(ib_nk), .D4_B(db[4]), .D3_B(db[3]), .D2_B(db[2]), .D1_B(db[1]), .D0_B(db[0]), .RANGE_B(rgb), .PD_B(pdb));

  function automatic real target(integer r, integer c);
    return dut.off[r] + c * dut.lsb[r];
  endfunction

  function automatic bit is_nan(real x);
    return x != x;
  endfunction

  function automatic real iout(integer ch);
    return ch ? ib : ia;
  endfunction

  function automatic string chname(integer ch);
    if (ch) return "B";
    return "A";
  endfunction

  function automatic string pinname(integer ch, integer k);
    string n;
    if (k == 6) n = "PD";
    else if (k == 5) n = "RANGE";
    else n = $sformatf("D%0d", k);
    return {n, "_", chname(ch)};
  endfunction

  task automatic check(bit ok, string what);
    if (!ok) begin
      fails = fails + 1;
      $display("FAIL %s: %s (IOUT_A = %g A, IOUT_B = %g A at %0t)", CORNER, what, ia, ib, $time);
    end
  endtask

  function automatic bit near(real a, real b, real rel);
    real m;
    m = (b < 0 ? -b : b) * rel + 1e-15;
    return (a - b <= m) && (b - a <= m);
  endfunction

  // a channel's pins: PD, RANGE, D4..D0
  function automatic logic [6:0] get_pins(integer ch);
    return ch ? {pdb, rgb, db} : {pda, rga, da};
  endfunction

  task automatic set_pins(integer ch, logic [6:0] p);
    if (ch) {pdb, rgb, db} = p;
    else {pda, rga, da} = p;
  endtask

  // ---- watching both outputs in 1 ns looks ----
  // each channel wakes (final, start, hold time), keeps a value exactly, or is not looked at
  localparam integer WAKES = 0, KEEPS = 1, SKIP = 2;
  integer w_mode[2];
  real    w_fin[2], w_from[2], w_hold_ns[2];
  real    w_t1[2], w_move[2];
  bit     w_mono[2], w_held[2], w_kept[2];
  real    t_long;

  task automatic wakes(integer ch, real fin, real from, real hold_ns);
    w_mode[ch] = WAKES;
    w_fin[ch] = fin;
    w_from[ch] = from;
    w_hold_ns[ch] = hold_ns;
  endtask

  task automatic keeps(integer ch, real v);
    w_mode[ch] = KEEPS;
    w_from[ch] = v;
  endtask

  task automatic watch(integer n);
    real t0, i;
    real prev[2];
    integer ch;
    t0 = $realtime;
    for (ch = 0; ch < 2; ch = ch + 1) begin
      w_t1[ch] = 0.0;
      w_move[ch] = -1.0;
      w_mono[ch] = 1'b1;
      w_held[ch] = 1'b1;
      w_kept[ch] = 1'b1;
      prev[ch] = w_from[ch];
    end
    repeat (n) begin
      #1;
      for (ch = 0; ch < 2; ch = ch + 1) begin
        i = iout(ch);
        if (w_mode[ch] == KEEPS) begin
          if (!(i == w_from[ch])) w_kept[ch] = 1'b0;
        end else if (w_mode[ch] == WAKES) begin
          if (w_move[ch] < 0.0 && !(i == w_from[ch])) w_move[ch] = $realtime - t0;
          if ($realtime - t0 < w_hold_ns[ch] - 1.0 && !(i == w_from[ch])) w_held[ch] = 1'b0;
          if (!(i >= prev[ch])) w_mono[ch] = 1'b0;
          prev[ch] = i;
          if (is_nan(i) || i - w_fin[ch] > 0.01 * w_fin[ch] || w_fin[ch] - i > 0.01 * w_fin[ch])
            w_t1[ch] = $realtime - t0;
        end
      end
    end
  endtask

  // the last watch's wake of channel ch: held through td, then a rise with tau to 1% of final
  task automatic expect_wake(integer ch, string what, real td, real tau, bit warm);
    real t_exp;
    t_exp = td + tau * $ln(100.0 * (w_fin[ch] - w_from[ch]) / w_fin[ch]);
    check(w_held[ch], $sformatf("%s: %s holds %g A for %.1f ns", what, chname(ch), w_from[ch], td));
    check(w_mono[ch], $sformatf("%s: %s rises monotonically", what, chname(ch)));
    check(w_t1[ch] >= t_exp - 1.0 && w_t1[ch] <= t_exp + dut.STEP_NS + 1.0,
          $sformatf("%s: %s to 1%% in %.1f ns, expected %.1f ns", what, chname(ch), w_t1[ch], t_exp));
    if (warm)
      check(w_move[ch] >= 0.0 && w_move[ch] <= dut.STEP_NS + 1.0,
            $sformatf("%s: %s starts at once (%.1f ns)", what, chname(ch), w_move[ch]));
    check(near(iout(ch), w_fin[ch], 1e-9), $sformatf("%s: %s at its final value", what, chname(ch)));
  endtask

  integer r, c, ch, oth, k, v, ra, rb, ro, n;
  real fa, fb, vo, i_old, i_new, i_tau, i_late, t_step;
  logic [6:0] p, saved;

  initial begin
    da = 5'd0; db = 5'd0; rga = 1'b0; rgb = 1'b0; pda = 1'b1; pdb = 1'b1;
    #100;

    // constants exist and are sane
    t_long = 0.0;
    for (r = 0; r < 2; r = r + 1) begin
      check(dut.lsb[r] > 0 && dut.tau_ns[r] > 0 && dut.tauw_ns[r] > 0 && dut.td_ns[r] >= 0
            && dut.off[r] >= 0 && dut.ipd[r] >= 0, $sformatf("range %0d constants", r));
      if (25.0 * dut.tau_ns[r] + dut.td_ns[r] > t_long) t_long = 25.0 * dut.tau_ns[r] + dut.td_ns[r];
      if (25.0 * dut.tauw_ns[r] > t_long) t_long = 25.0 * dut.tauw_ns[r];
    end
    t_long = t_long + 20.0;
    n = integer'(t_long);
    check(dut.lsb[1] > 4.0 * dut.lsb[0], "high range LSB above 4x the low range's");
    check(is_nan(ia_nk) && is_nan(ib_nk), "an unknown corner gives nan on both outputs");

    // ---- PD_A and PD_B in every order; A in range ra, B in the other ----
    for (ra = 0; ra < 2; ra = ra + 1) begin
      rb = 1 - ra;
      pda = 1'b1; pdb = 1'b1; rga = ra[0]; rgb = rb[0]; da = 5'd31; db = 5'd31;
      #1;
      check(ia == dut.ipd[ra] && ib == dut.ipd[rb], "both asleep: the power-down current at once");
      #1000;
      fa = target(ra, 31);
      fb = target(rb, 31);

      // cold wake of A; B asleep beside the running reference keeps its code-0 current
      pda = 1'b0;
      wakes(0, fa, dut.ipd[ra], dut.td_ns[ra]); keeps(1, dut.off[rb]);
      watch(n);
      expect_wake(0, $sformatf("cold wake, range %0d", ra), dut.td_ns[ra], dut.tau_ns[ra], 1'b0);
      check(w_kept[1], "B asleep keeps its code-0 current through A's cold wake");

      // warm wake of B: no dead time, A unmoved
      pdb = 1'b0;
      wakes(1, fb, dut.off[rb], 0.0); keeps(0, ia);
      watch(n);
      expect_wake(1, $sformatf("warm wake, range %0d", rb), 0.0, dut.tauw_ns[rb], 1'b1);
      check(w_kept[0], "A unmoved by B's warm wake");

      // one asleep: A sleeps, its code-0 current at once; B unmoved
      pda = 1'b1;
      keeps(0, dut.off[ra]); keeps(1, ib);
      watch(300);
      check(w_kept[0], "A asleep beside B: its code-0 current at once");
      check(w_kept[1], "B unmoved by A's sleep");

      // A wakes again beside B: warm
      pda = 1'b0;
      wakes(0, fa, dut.off[ra], 0.0); keeps(1, ib);
      watch(n);
      expect_wake(0, $sformatf("warm wake, range %0d", ra), 0.0, dut.tauw_ns[ra], 1'b1);
      check(w_kept[1], "B unmoved by A's warm wake");

      // A sleeps, then B: the reference stops, both at the power-down current at once
      pda = 1'b1;
      #1;
      pdb = 1'b1;
      keeps(0, dut.ipd[ra]); keeps(1, dut.ipd[rb]);
      watch(300);
      check(w_kept[0] && w_kept[1], "the reference stops (B last): both at the power-down current at once");
      #1000;

      // cold wake of B, then A warm
      pdb = 1'b0;
      wakes(1, fb, dut.ipd[rb], dut.td_ns[rb]); keeps(0, dut.off[ra]);
      watch(n);
      expect_wake(1, $sformatf("cold wake, range %0d", rb), dut.td_ns[rb], dut.tau_ns[rb], 1'b0);
      check(w_kept[0], "A asleep keeps its code-0 current through B's cold wake");
      pda = 1'b0;
      wakes(0, fa, dut.off[ra], 0.0); keeps(1, ib);
      watch(n);
      expect_wake(0, $sformatf("warm wake after B's cold one, range %0d", ra), 0.0, dut.tauw_ns[ra], 1'b1);
      check(w_kept[1], "B unmoved by A's warm wake");

      // B sleeps, then A: the reference stops
      pdb = 1'b1;
      keeps(0, ia); keeps(1, dut.off[rb]);
      watch(300);
      check(w_kept[0], "A unmoved by B's sleep");
      check(w_kept[1], "B asleep beside A: its code-0 current at once");
      pda = 1'b1;
      keeps(0, dut.ipd[ra]); keeps(1, dut.ipd[rb]);
      watch(300);
      check(w_kept[0] && w_kept[1], "the reference stops (A last): both at the power-down current at once");
      #1000;

      // both wake at once: both cold
      pda = 1'b0; pdb = 1'b0;
      wakes(0, fa, dut.ipd[ra], dut.td_ns[ra]); wakes(1, fb, dut.ipd[rb], dut.td_ns[rb]);
      watch(n);
      expect_wake(0, "both wake at once", dut.td_ns[ra], dut.tau_ns[ra], 1'b0);
      expect_wake(1, "both wake at once", dut.td_ns[rb], dut.tau_ns[rb], 1'b0);

      // both sleep at once
      pda = 1'b1; pdb = 1'b1;
      keeps(0, dut.ipd[ra]); keeps(1, dut.ipd[rb]);
      watch(300);
      check(w_kept[0] && w_kept[1], "both sleep at once: the power-down current at once");
      #1000;

      // a wake inside the reference's dead time waits for its end (corners with one)
      if (dut.td_ns[rb] > 2.0) begin
        pda = 1'b0;
        wakes(0, fa, dut.ipd[ra], dut.td_ns[ra]); wakes(1, fb, dut.off[rb], dut.td_ns[rb]);
        fork
          watch(n);
          begin
            #(dut.td_ns[rb] / 2.0);
            pdb = 1'b0;
          end
        join
        expect_wake(0, "A's cold wake with B waking inside its dead time", dut.td_ns[ra], dut.tau_ns[ra], 1'b0);
        expect_wake(1, "a wake inside the dead time", dut.td_ns[rb], dut.tau_ns[rb], 1'b0);
        pda = 1'b1; pdb = 1'b1;
        #1000;
      end

      // B's pins moving while A rises from a cold wake leave A's exponential alone
      pda = 1'b0;
      wakes(0, fa, dut.ipd[ra], dut.td_ns[ra]); w_mode[1] = SKIP;
      fork
        watch(n);
        begin
          #(dut.td_ns[ra] + dut.tau_ns[ra] / 2.0);
          db = 5'd7;
          #(dut.tau_ns[ra] / 2.0);
          rgb = ra[0];
          #(dut.tau_ns[ra] / 2.0);
          pdb = 1'b0;
        end
      join
      expect_wake(0, "A's cold wake while B's pins move", dut.td_ns[ra], dut.tau_ns[ra], 1'b0);
      pda = 1'b1; pdb = 1'b1; rgb = rb[0]; db = 5'd31;
      #1000;

      // a code change inside the dead time keeps it (corners with one)
      if (dut.td_ns[ra] > 2.0) begin
        pda = 1'b0;
        #(dut.td_ns[ra] / 2.0);
        da = 5'd9;
        #(dut.td_ns[ra] / 2.0 - 0.5);
        check(ia == dut.ipd[ra], "code change inside the dead time keeps the power-down current");
        check(ib == dut.off[rb], "code change inside A's dead time: B asleep at its code-0 current");
        #(t_long);
        check(near(ia, target(ra, 9), 1e-9), "code change inside the dead time: final");
        pda = 1'b1;
        #1000;
      end
    end

    // ---- every code of each channel in each range, the other channel at a code of its own ----
    pda = 1'b0; pdb = 1'b0;
    for (ch = 0; ch < 2; ch = ch + 1) begin
      oth = 1 - ch;
      for (r = 0; r < 2; r = r + 1) begin
        set_pins(oth, {1'b0, !r[0], 5'd21});
        for (c = 0; c < 32; c = c + 1) begin
          set_pins(ch, {1'b0, r[0], c[4:0]});
          #(t_long);
          check(near(iout(ch), target(r, c), 1e-9), $sformatf("%s range %0d code %0d", chname(ch), r, c));
          check(near(iout(oth), target(1 - r, 21), 1e-9),
                $sformatf("%s at code 21 beside %s's code %0d", chname(oth), chname(ch), c));
        end

        // a code step while awake: the warm time constant, no dead time
        set_pins(ch, {1'b0, r[0], 5'd4});
        #(t_long);
        i_old = iout(ch);
        i_new = target(r, 27);
        set_pins(ch, {1'b0, r[0], 5'd27});
        // the output is stepped: its last update lies in (tau, tau + STEP]
        t_step = dut.tauw_ns[r] + dut.STEP_NS + 0.5;
        #(t_step);
        i_tau = i_new + (i_old - i_new) * $exp(-1.0);
        i_late = i_new + (i_old - i_new) * $exp(-t_step / dut.tauw_ns[r]);
        check(iout(ch) >= i_tau && iout(ch) <= i_late,
              $sformatf("%s range %0d code step after one time constant", chname(ch), r));
        #(t_long);
        check(near(iout(ch), i_new, 1e-9), $sformatf("%s range %0d code step final", chname(ch), r));
      end

      // a range change while awake settles to the other range's value
      set_pins(ch, {1'b0, 1'b0, 5'd20});
      #(t_long);
      set_pins(ch, {1'b0, 1'b1, 5'd20});
      #(t_long);
      check(near(iout(ch), target(1, 20), 1e-9), $sformatf("%s range change low to high", chname(ch)));
    end

    // ---- independence: every input of one channel, the other's output unmoved ----
    for (ch = 0; ch < 2; ch = ch + 1) begin
      oth = 1 - ch;
      for (ro = 0; ro < 2; ro = ro + 1) begin
        // the other awake
        set_pins(oth, {1'b0, ro[0], 5'd21});
        set_pins(ch, {1'b0, 1'b0, 5'd10});
        #(t_long);
        vo = iout(oth);
        for (k = 0; k < 7; k = k + 1) begin
          for (v = 0; v < 2; v = v + 1) begin
            p = get_pins(ch);
            p[k] = ~p[k];
            set_pins(ch, p);
            keeps(oth, vo); w_mode[ch] = SKIP;
            watch(k == 6 ? n : 300);
            check(w_kept[oth], $sformatf("%s awake unmoved by %s toggled to %b", chname(oth), pinname(ch, k), p[k]));
          end
        end
        // x and z on each of this channel's pins: nan here, the other known and unmoved
        for (k = 0; k < 7; k = k + 1) begin
          for (v = 0; v < 2; v = v + 1) begin
            p = get_pins(ch);
            saved = p;
            p[k] = v ? 1'bz : 1'bx;
            set_pins(ch, p);
            xz_events = xz_events + 1;
            keeps(oth, vo); w_mode[ch] = SKIP;
            watch(5);
            check(is_nan(iout(ch)), $sformatf("%s at %s gives nan on IOUT_%s", pinname(ch, k), v ? "z" : "x", chname(ch)));
            check(w_kept[oth], $sformatf("%s awake unmoved by %s at %s", chname(oth), pinname(ch, k), v ? "z" : "x"));
            set_pins(ch, saved);
            watch(n);
            check(w_kept[oth], $sformatf("%s awake unmoved once %s is known again", chname(oth), pinname(ch, k)));
            check(near(iout(ch), target(0, 10), 1e-6), $sformatf("%s known again", pinname(ch, k)));
          end
        end

        // the other asleep beside the running reference: code and range pins leave it alone
        set_pins(oth, {1'b1, ro[0], 5'd21});
        #(t_long);
        check(iout(oth) == dut.off[ro], $sformatf("%s asleep beside %s: its code-0 current", chname(oth), chname(ch)));
        for (k = 0; k < 6; k = k + 1) begin
          for (v = 0; v < 2; v = v + 1) begin
            p = get_pins(ch);
            p[k] = ~p[k];
            set_pins(ch, p);
            keeps(oth, dut.off[ro]); w_mode[ch] = SKIP;
            watch(300);
            check(w_kept[oth], $sformatf("%s asleep unmoved by %s toggled to %b", chname(oth), pinname(ch, k), p[k]));
          end
        end
        // x and z on this channel's code and range pins: nan here only
        for (k = 0; k < 6; k = k + 1) begin
          for (v = 0; v < 2; v = v + 1) begin
            p = get_pins(ch);
            saved = p;
            p[k] = v ? 1'bz : 1'bx;
            set_pins(ch, p);
            xz_events = xz_events + 1;
            keeps(oth, dut.off[ro]); w_mode[ch] = SKIP;
            watch(5);
            check(is_nan(iout(ch)), $sformatf("%s at %s gives nan on IOUT_%s", pinname(ch, k), v ? "z" : "x", chname(ch)));
            check(w_kept[oth], $sformatf("%s asleep unmoved by %s at %s", chname(oth), pinname(ch, k), v ? "z" : "x"));
            set_pins(ch, saved);
            #(t_long);
            check(near(iout(ch), target(0, 10), 1e-6), $sformatf("%s known again", pinname(ch, k)));
          end
        end
        // x and z on this channel's PD: the reference is unknown, so both outputs are nan
        for (v = 0; v < 2; v = v + 1) begin
          p = get_pins(ch);
          saved = p;
          p[6] = v ? 1'bz : 1'bx;
          set_pins(ch, p);
          xz_events = xz_events + 1;
          #5;
          check(is_nan(iout(ch)) && is_nan(iout(oth)),
                $sformatf("%s at %s with %s asleep gives nan on both outputs", pinname(ch, 6), v ? "z" : "x", chname(oth)));
          // known again: a cold start of the reference
          set_pins(ch, saved);
          wakes(ch, target(0, 10), dut.ipd[0], dut.td_ns[0]); keeps(oth, dut.off[ro]);
          watch(n);
          expect_wake(ch, $sformatf("%s known again after %s", pinname(ch, 6), v ? "z" : "x"), dut.td_ns[0], dut.tau_ns[0], 1'b0);
          check(w_kept[oth], $sformatf("%s asleep at its code-0 current once %s is known again", chname(oth), pinname(ch, 6)));
        end
        set_pins(oth, {1'b0, ro[0], 5'd21});
      end
    end

    $display("tb_viobiasdac %s: %0d unknown-input events, %0d failures", CORNER, xz_events, fails);
    if (fails != 0) $fatal(1, "tb_viobiasdac %s: %0d checks failed", CORNER, fails);
    $finish;
  end
endmodule
