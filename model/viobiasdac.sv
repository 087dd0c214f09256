`timescale 1ns/1ps

module viobiasdac #(
  parameter CORNER = "tt",
  // Output update step while settling. The value between steps is exact at any input event.
  parameter real STEP_NS = 10.0
) (
  input  logic D4, D3, D2, D1, D0,
  input  logic RANGE,
  input  logic PD,
  output real  IOUT
);

  // per-corner constants, index = RANGE
  real lsb[2];
  real off[2];
  real ipd[2];
  real td_ns[2];
  real tau_ns[2];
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

  // trajectory: i_from until t_go, then an exponential to i_to
  real i_from, i_to, t_go, tau;
  bit  settling, unknown;

  function automatic real value_at(real t);
    if (unknown) return nan();
    if (!settling) return i_to;
    if (t <= t_go) return i_from;
    return i_to + (i_from - i_to) * $exp(-(t - t_go) / tau);
  endfunction

  wire [4:0] code = {D4, D3, D2, D1, D0};
  logic pd_q;

  // new target on any input event
  task automatic retarget();
    real now;
    now = $realtime;
    // Icarus 13's $isunknown reports known concatenations as unknown; an XOR reduction is x on any x or z.
    if (!known_corner || (^{code, RANGE, PD}) === 1'bx) begin
      if (known_corner)
        $error("viobiasdac: unknown input D=%b RANGE=%b PD=%b", code, RANGE, PD);
      unknown  = 1'b1;
      settling = 1'b0;
      IOUT     = nan();
      pd_q     = 1'bx;
      return;
    end
    if (PD) begin
      // power-down parks every line at once: no settling modelled
      settling = 1'b0;
      i_to     = ipd[RANGE];
    end else begin
      // released from power-down or from an unknown: a wake-up
      if (unknown || pd_q !== 1'b0) begin
        i_from = ipd[RANGE];
        t_go   = now + td_ns[RANGE];
      end else if (settling && now < t_go) begin
        // a change inside the dead time keeps it
      end else begin
        i_from = value_at(now);
        t_go   = now;
      end
      i_to     = off[RANGE] + code * lsb[RANGE];
      tau      = tau_ns[RANGE];
      settling = 1'b1;
    end
    unknown = 1'b0;
    pd_q    = PD;
    IOUT    = value_at(now);
  endtask

  // #0 lets inputs set at time 0 arrive before the first look
  initial begin
    unknown  = 1'b1;
    settling = 1'b0;
    pd_q     = 1'bx;
    IOUT     = nan();
    #0;
    forever begin
      retarget();
      @(code or RANGE or PD);
    end
  end

  // stepped output while settling
  always begin : steps
    wait (settling);
    #(STEP_NS);
    if (settling) begin
      IOUT = value_at($realtime);
      if ($realtime >= t_go + 20.0 * tau) begin
        settling = 1'b0;
        IOUT     = i_to;
      end
    end
  end

endmodule
