// db_model: a real-number, cycle-based model of dense-bridge's modulator (the architecture, Model).
//
// One decision interval a step (T = 1 / f_clk). At each CLK rising edge the comparator decides
// from the integrator's output, and the SR latch holds BS for the interval; over the interval the
// nodes VGP and VGN take the bridge's currents, and Cint integrates what is left. Charge balance at
// the nodes, differentially (into VGP less into VGN, as the extraction reads it):
//
//   i_node = i_arm + i_trim + BS i_dac - i_leak - g_node(BS) v_in
//   v_in   = v_os + v_od / A0 + k_swing i_node           (the OTA's input: offset, leak, ramp)
//   v_od  <- v_od + i_node T / C_int                      (the integrator)
//   BS    <- (v_od + v_cmp > 0)                           (the comparator, at the next edge)
//   count <- count + BS                                   (sinc1: the ones among the decisions)
//
// i_arm     the bridge's current at the mid code, BS = 0, with the nodes at VDD_BR/2 (the arms,
//           the mid code's trim and RDAC; the integrator's inputs' leakage added back)
// i_trim    the trim code's current against the mid code's (the coarse and fine selections)
// i_dac     the RDAC's step, BS = 1 against BS = 0 (negative: BS = 1 pulls current out of VGP)
// i_leak    what the integrator's inputs draw from the nodes, VGP less VGN
// g_node    the nodes' differential conductance (the bridge seen from the integrator), each BS
// v_os      the chopped integrator's residual offset (the mean of its two chop states)
// A0        the OTA's DC gain: with g_node, the integrator's leak, T g_node / (C_int A0) a step
// k_swing   the input-pair's swing per ampere of ramp current, 1 / (2 pi GBW C_int) (design
//           review R6; the linear part of its transfer)
// v_cmp     the comparator's offset
// Each line solves v_in and i_node together (both are linear in i_node).
//
// Input: a text file (+jobs=FILE), one conversion a line:
//   id n_cycles i_arm i_trim i_dac i_leak g_node0 g_node1 v_os a0 k_swing c_int t_clk v_cmp
// (SI units). Output, one line a conversion:
//   result id count frac v_od_end
// frac is the count plus what the integrator holds at the end, in decision steps (the fractional
// count): count + C_int (v_od_end - v_od_start) / (T |i_dac|).
`timescale 1ns / 1ps
module db_model;
  // one conversion's parameters
  real i_arm, i_trim, i_dac, i_leak, g_node0, g_node1, v_os, a0, k_swing, c_int, t_clk, v_cmp;
  integer n_cycles, id;

  // the modulator's state
  real v_od, v_in, i_node, i_static, g;
  integer bs, count, n;

  task automatic convert;
    begin
      v_od = 0.0;          // the integrator leaves reset with Cint empty
      count = 0;
      for (n = 0; n < n_cycles; n = n + 1) begin
        bs = (v_od + v_cmp > 0.0) ? 1 : 0;                       // the decision at the edge
        g = bs ? g_node1 : g_node0;
        i_static = i_arm + i_trim + (bs ? i_dac : 0.0) - i_leak;  // the nodes held at VDD_BR/2
        // i_node = i_static - g v_in, v_in = v_os + v_od / a0 + k_swing i_node
        i_node = (i_static - g * (v_os + v_od / a0)) / (1.0 + g * k_swing);
        v_in = v_os + v_od / a0 + k_swing * i_node;
        v_od = v_od + i_node * t_clk / c_int;                    // Cint over the interval
        count = count + bs;
      end
    end
  endtask

  integer fd, r;
  reg [8*1024-1:0] path;
  real frac;

  initial begin
    if (!$value$plusargs("jobs=%s", path)) begin
      $display("db_model: error: no +jobs=FILE");
      $finish_and_return(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("db_model: error: cannot open %0s", path);
      $finish_and_return(1);
    end
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%d %d %e %e %e %e %e %e %e %e %e %e %e %e\n", id, n_cycles, i_arm, i_trim,
                  i_dac, i_leak, g_node0, g_node1, v_os, a0, k_swing, c_int, t_clk, v_cmp);
      if (r == 14) begin
        convert;
        frac = count + c_int * v_od / (t_clk * (i_dac < 0.0 ? -i_dac : i_dac));
        $display("result %0d %0d %.9e %.9e", id, count, frac, v_od);
      end else if (r > 0) begin
        $display("db_model: error: a job line with %0d of 14 fields", r);
        $finish_and_return(1);
      end
    end
    $fclose(fd);
    $finish;
  end
endmodule
