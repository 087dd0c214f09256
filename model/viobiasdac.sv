`timescale 1ns/1ps

module viobiasdac #(
  parameter CORNER = "tt",
  // Output update step while settling. The value between steps is exact at any input event.
  parameter real STEP_NS = 10.0
) (
  output real  IOUT_A,
  input  logic D4_A, D3_A, D2_A, D1_A, D0_A,
  input  logic RANGE_A,
  input  logic PD_A,
  output real  IOUT_B,
  input  logic D4_B, D3_B, D2_B, D1_B, D0_B,
  input  logic RANGE_B,
  input  logic PD_B
);

  // per-corner constants, index = RANGE; the two channels are the same cell
  real lsb[2];
  real off[2];
  real ipd[2];
  real td_ns[2];      // cold wake
  real tau_ns[2];     // cold wake
  real tauw_ns[2];    // warm wake, code and range steps
  bit  known_corner;

  initial begin
    known_corner = 1'b1;
    case (CORNER)
`include "viobiasdac_corners.svh"
      default: begin
        known_corner = 1'b0;
        $error("viobiasdac: no constants for corner '%s'", CORNER);
      end
    endcase
  end

  function automatic real nan();
    return $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  // shared reference: runs while either PD is 0
  localparam integer REF_OFF = 0, REF_ON = 1, REF_UNKNOWN = 2;
  integer ref_st;
  real    t_ref;

  // a wake at the reference's start or inside its dead time is a cold one
  function automatic bit starting(input integer r, input real now);
    return ref_st == REF_ON && (now == t_ref || now < t_ref + td_ns[r]);
  endfunction

  // per channel (0 = A, 1 = B): i_from until t_go, then an exponential to i_to
  real i_from[2], i_to[2], t_go[2], tau[2];
  bit [1:0] settling, unknown;
  logic [6:0] pins_q[2];

  // PD, RANGE, D4..D0
  function automatic logic [6:0] pins(input integer ch);
    return ch == 0 ? {PD_A, RANGE_A, D4_A, D3_A, D2_A, D1_A, D0_A}
                   : {PD_B, RANGE_B, D4_B, D3_B, D2_B, D1_B, D0_B};
  endfunction

  function automatic real value_at(input integer ch, input real t);
    if (unknown[ch]) return nan();
    if (!settling[ch]) return i_to[ch];
    if (t <= t_go[ch]) return i_from[ch];
    return i_to[ch] + (i_from[ch] - i_to[ch]) * $exp(-(t - t_go[ch]) / tau[ch]);
  endfunction

  task automatic drive(input integer ch, input real v);
    if (ch == 0) IOUT_A = v;
    else IOUT_B = v;
  endtask

  // new target of one channel
  task automatic retarget(input integer ch, input real now);
    logic [6:0] p;
    integer r;
    p = pins(ch);
    // Icarus 13's $isunknown reports known concatenations as unknown; an XOR reduction is x on any x or z.
    if (!known_corner || (^p) === 1'bx || (p[6] && ref_st == REF_UNKNOWN)) begin
      unknown[ch]  = 1'b1;
      settling[ch] = 1'b0;
      drive(ch, nan());
      return;
    end
    r = p[5];
    if (p[6]) begin
      // asleep: its bit lines parked at once; its master runs with the reference
      settling[ch] = 1'b0;
      i_to[ch] = (ref_st == REF_ON) ? off[r] : ipd[r];
    end else begin
      // awake: cold, the rest of the dead time and the start-up exponential; warm, a code step
      if (unknown[ch])
        i_from[ch] = starting(r, now) ? ipd[r] : off[r];
      else
        i_from[ch] = value_at(ch, now);
      if (starting(r, now)) begin
        t_go[ch] = t_ref + td_ns[r];
        tau[ch]  = tau_ns[r];
      end else begin
        t_go[ch] = now;
        tau[ch]  = tauw_ns[r];
      end
      i_to[ch]     = off[r] + p[4:0] * lsb[r];
      settling[ch] = 1'b1;
    end
    unknown[ch] = 1'b0;
    drive(ch, value_at(ch, now));
  endtask

  // one look at every input
  task automatic look();
    real now;
    logic pdr;
    integer ref_new, ch;
    logic [6:0] p[2];
    bit moved, report;
    now  = $realtime;
    p[0] = pins(0);
    p[1] = pins(1);
    pdr  = PD_A & PD_B;
    ref_new = (pdr === 1'b0) ? REF_ON : (pdr === 1'b1) ? REF_OFF : REF_UNKNOWN;
    // from off or unknown: a start
    if (ref_new == REF_ON && ref_st != REF_ON) t_ref = now;
    moved  = ref_new != ref_st;
    ref_st = ref_new;
    report = 1'b0;
    // a channel is looked at again only when its own pins or a sleeping channel's reference move
    for (ch = 0; ch < 2; ch = ch + 1) begin
      if (p[ch] !== pins_q[ch] || (moved && p[ch][6] !== 1'b0)) retarget(ch, now);
      if (p[ch] !== pins_q[ch] && (^p[ch]) === 1'bx) report = 1'b1;
      pins_q[ch] = p[ch];
    end
    if (report && known_corner)
      $error("viobiasdac: unknown input A: D=%b RANGE=%b PD=%b, B: D=%b RANGE=%b PD=%b; nan on IOUT_A %b, IOUT_B %b",
             p[0][4:0], p[0][5], p[0][6], p[1][4:0], p[1][5], p[1][6], unknown[0], unknown[1]);
  endtask

  // #0 lets inputs that change at the same time arrive before the look
  initial begin
    ref_st    = REF_OFF;
    t_ref     = 0.0;
    unknown   = 2'b11;
    settling  = 2'b00;
    pins_q[0] = 7'bx;
    pins_q[1] = 7'bx;
    IOUT_A    = nan();
    IOUT_B    = nan();
    #0;
    forever begin
      look();
      @(D4_A or D3_A or D2_A or D1_A or D0_A or RANGE_A or PD_A or
        D4_B or D3_B or D2_B or D1_B or D0_B or RANGE_B or PD_B);
      #0;
    end
  end

  // stepped output while settling
  task automatic step(input integer ch);
    if (!settling[ch]) return;
    if ($realtime >= t_go[ch] + 20.0 * tau[ch]) begin
      settling[ch] = 1'b0;
      drive(ch, i_to[ch]);
    end else
      drive(ch, value_at(ch, $realtime));
  endtask

  always begin : steps_a
    wait (settling[0]);
    #(STEP_NS);
    step(0);
  end

  always begin : steps_b
    wait (settling[1]);
    #(STEP_NS);
    step(1);
  end

endmodule
