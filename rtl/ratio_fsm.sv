// Ratio selection state machine

`timescale 1ns / 1ps

module ratio_fsm (
  input  logic        clk,
  input  logic        en,
  input  logic        pha,
  input  logic        phb,
  input  logic [3:1]  cmp,
  input  logic        cmpo,
  output logic [11:1] sw,
  output logic        vhiin,
  output logic        vhiout,
  output logic        pre,
  output logic        sel1,
  output logic        sel23,
  output logic        sel12,
  output logic        sel107,
  output logic        der,
  output logic        phen,
  output logic [1:0]  ratio
);

  localparam logic [1:0] RATIO_3_2 = 2'b00;
  localparam logic [1:0] RATIO_1   = 2'b01;
  localparam logic [1:0] RATIO_2_3 = 2'b10;
  localparam logic [1:0] RATIO_1_2 = 2'b11;

  localparam logic [2:0] IDLE      = 3'd4;
  localparam logic [2:0] SEARCH    = 3'd5;
  localparam logic [2:0] PRECHARGE = 3'd1;
  localparam logic [2:0] RUN       = 3'd2;
  localparam logic [2:0] GUARD     = 3'd3;

  // Monitor selection as {k code, derated}
  // The 3/2 code selects k = 1.07, which tells a VOUT left by 3/2 from one
  // a monitor error above VIN.
  localparam logic [2:0] CHECK_107   = {RATIO_3_2, 1'b0};
  localparam logic [2:0] CHECK_1     = {RATIO_1,   1'b0};
  localparam logic [2:0] CHECK_1_D   = {RATIO_1,   1'b1};
  localparam logic [2:0] CHECK_2_3   = {RATIO_2_3, 1'b0};
  localparam logic [2:0] CHECK_2_3_D = {RATIO_2_3, 1'b1};
  localparam logic [2:0] CHECK_1_2   = {RATIO_1_2, 1'b0};
  localparam logic [2:0] CHECK_1_2_D = {RATIO_1_2, 1'b1};

  // Switch sets, S11 on the left
  localparam logic [11:1] SET_A_3_2 = 11'b0_0_1_0_0_0_1_0_0_0_1;
  localparam logic [11:1] SET_B_3_2 = 11'b1_1_0_0_0_0_0_1_1_0_0;
  localparam logic [11:1] SET_1     = 11'b0_0_1_1_0_0_0_1_1_1_1;
  localparam logic [11:1] SET_A_2_3 = 11'b0_0_0_0_1_1_0_0_0_1_1;
  localparam logic [11:1] SET_B_2_3 = 11'b0_0_1_0_0_0_1_0_1_0_0;
  localparam logic [11:1] SET_A_1_2 = 11'b0_0_0_0_1_1_0_0_0_1_1;
  localparam logic [11:1] SET_B_1_2 = 11'b0_0_1_1_0_0_0_1_1_0_0;

  function automatic logic [11:1] phase_a_set(input logic [1:0] code);
    case (code)
      RATIO_3_2: phase_a_set = SET_A_3_2;
      RATIO_1:   phase_a_set = SET_1;
      RATIO_2_3: phase_a_set = SET_A_2_3;
      default:   phase_a_set = SET_A_1_2;
    endcase
  endfunction

  function automatic logic [11:1] phase_b_set(input logic [1:0] code);
    case (code)
      RATIO_3_2: phase_b_set = SET_B_3_2;
      RATIO_1:   phase_b_set = SET_1;
      RATIO_2_3: phase_b_set = SET_B_2_3;
      default:   phase_b_set = SET_B_1_2;
    endcase
  endfunction

  // Synchronise enable
  logic [1:0] en_sync;
  logic       live;

  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= '0;
    else     en_sync <= {en_sync[0], 1'b1};

  assign live = en_sync[1];

  // Register the comparators half a period ahead
  // The comparators and the monitor are asynchronous to the clock. At the
  // 2.4 V trip one comparator edge moves both ratio bits, so a raw code
  // caught at a rising edge could decode to 3/2 or 1/2. Every register
  // reads this one copy, taken on the falling edge, which leaves half a
  // period for a marginal flop to resolve. en_fall counts the falling edges
  // since EN rose: a code taken before the second one can come from
  // comparators that have not settled, and such codes are often valid.
  logic [3:1] cmp_q;
  logic [3:1] cmp_prev;
  logic [2:0] en_fall;
  logic       cmpo_q;
  logic       vin_compare;
  logic       vin_compare_q;

  always_ff @(negedge clk or negedge en)
    if (!en) begin
      cmp_q         <= '0;
      cmp_prev      <= '0;
      en_fall       <= '0;
      cmpo_q        <= 1'b0;
      vin_compare_q <= 1'b0;
    end else begin
      cmp_q         <= cmp;
      cmp_prev      <= cmp_q;
      en_fall       <= {en_fall[1:0], 1'b1};
      cmpo_q        <= cmpo;
      vin_compare_q <= vin_compare;
    end

  // Register the monitor on the rising edge too
  // The wake search takes one comparison every half period, and a guard
  // compares VOUT with VIN in the half it does not use.
  logic       cmpo_r;
  logic       vin_compare_r;
  logic [2:0] check;
  logic [2:0] check_r;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      cmpo_r        <= 1'b0;
      vin_compare_r <= 1'b0;
      check_r       <= CHECK_1;
    end else begin
      cmpo_r        <= cmpo;
      vin_compare_r <= vin_compare;
      check_r       <= check;
    end

  // Tell the two halves of a period apart
  // toggle_r flips on every rising edge and toggle_f copies it on every
  // falling edge, so they differ while CLK is high.
  logic toggle_r;
  logic toggle_f;
  logic high_half;

  always_ff @(posedge clk or negedge en)
    if (!en) toggle_r <= 1'b0;
    else     toggle_r <= !toggle_r;

  always_ff @(negedge clk or negedge en)
    if (!en) toggle_f <= 1'b0;
    else     toggle_f <= toggle_r;

  assign high_half = toggle_r != toggle_f;

  // Decode the thermometer code
  logic       sample_valid;
  logic [1:0] sample_ratio;

  always_comb begin
    sample_valid = 1'b1;
    case (cmp_q)
      3'b000:  sample_ratio = RATIO_3_2;
      3'b001:  sample_ratio = RATIO_1;
      3'b011:  sample_ratio = RATIO_2_3;
      3'b111:  sample_ratio = RATIO_1_2;
      default: begin
        sample_ratio = RATIO_3_2;
        sample_valid = 1'b0;
      end
    endcase
  end

  // Choose the first ratio at a wake
  // The pin moves while the tag sleeps, so the sampled ratio may run the
  // converter backwards (VOUT above k VIN) or need a precharge (VOUT below
  // 0.8 k VIN). Three monitor comparisons, half a period apart, pick the
  // ratio nearest to the sample whose window holds VOUT:
  //   first   VOUT above k VIN of the sample (above VIN in 3/2)
  //   second  above: the next higher ratio's check; below: 0.8 k VIN
  //   third   the one check the second leaves open
  // Where no neighbour qualifies, the sampled ratio holds in a guard (VOUT
  // above it) or precharges (VOUT below it).
  // A sample of ratio 1 with VOUT above VIN is compared with 1.07 VIN.
  // Above it the converter was left in 3/2, and 3/2 starts on the VOUT
  // rail: ratio 1 would run backwards and hold the pin on VOUT, above its
  // falling trip, although the source may not hold it there under load.
  // Below it ratio 1 runs as it is, on the VOUT rail, because the monitor's
  // k = 1 error is larger than ratio 1's own drop.
  // The first is taken at the falling edge before the decision edge, the
  // second at that edge and the third half a period later, and switching
  // starts at the next rising edge. The monitor has no 3/2 threshold, so
  // 3/2 is judged against 0.8 VIN, the lower of VIN and 1.5 VIN.
  logic [2:0] mode;
  logic [1:0] ratio_q;
  logic       first_q;
  logic       rail_out;
  logic       wake_ready;

  assign wake_ready = en_fall[2] && sample_valid && cmp_q == cmp_prev;

  function automatic logic [2:0] first_check(input logic [1:0] code);
    case (code)
      RATIO_3_2: first_check = CHECK_1;
      RATIO_1:   first_check = CHECK_1;
      RATIO_2_3: first_check = CHECK_2_3;
      default:   first_check = CHECK_1_2;
    endcase
  endfunction

  function automatic logic [2:0] second_check(input logic [1:0] code, input logic above);
    case (code)
      RATIO_3_2: second_check = CHECK_1_D;
      RATIO_1:   second_check = above ? CHECK_107 : CHECK_1_D;
      RATIO_2_3: second_check = above ? CHECK_1 : CHECK_2_3_D;
      default:   second_check = above ? CHECK_2_3_D : CHECK_1_2_D;
    endcase
  endfunction

  function automatic logic [2:0] third_check(input logic [1:0] code, input logic above,
                                             input logic second);
    third_check = CHECK_1;
    case (code)
      RATIO_1:   if (!above && !second) third_check = CHECK_2_3_D;
      RATIO_2_3: if (above && !second)  third_check = CHECK_1_D;
                 else if (!above && !second) third_check = CHECK_1_2_D;
      RATIO_1_2: if (above && second)   third_check = CHECK_2_3;
      default: ;
    endcase
  endfunction

  // Outcome of the search as {mode, ratio, rail on VOUT}
  logic [2:0] wake_mode;
  logic [1:0] wake_ratio;
  logic       wake_rail;

  always_comb begin
    wake_mode  = RUN;
    wake_ratio = ratio_q;
    wake_rail  = 1'b0;
    case (ratio_q)
      RATIO_3_2: begin
        wake_rail = cmpo_q;
        if (!cmpo_r) begin
          wake_mode = PRECHARGE;
          wake_rail = 1'b0;
        end
      end
      RATIO_1:
        if (first_q) begin
          wake_rail = cmpo_q;
          if (cmpo_r) wake_ratio = RATIO_3_2;
        end else if (!cmpo_r) begin
          if (cmpo_q) wake_ratio = RATIO_2_3;
          else        wake_mode  = PRECHARGE;
        end
      RATIO_2_3:
        if (first_q && cmpo_r) begin
          wake_mode = GUARD;
          wake_rail = 1'b1;
        end else if (first_q) begin
          if (cmpo_q) wake_ratio = RATIO_1;
          else        wake_mode  = GUARD;
        end else if (!cmpo_r) begin
          if (cmpo_q) wake_ratio = RATIO_1_2;
          else        wake_mode  = PRECHARGE;
        end
      default:
        if (first_q && cmpo_r && !cmpo_q) wake_ratio = RATIO_2_3;
        else if (first_q)                 wake_mode  = GUARD;
        else if (!cmpo_r)                 wake_mode  = PRECHARGE;
    endcase
  end

  // Choose the ratio and the mode
  // After the wake a change to a lower ratio keeps every switch open until
  // the output is below the new ratio times VIN, so the converter never
  // runs backwards into the pin. A change to a higher ratio with VOUT below
  // 0.8 k VIN of the new ratio precharges first, because the first cycles
  // would otherwise pull the pin down through the source, past the next
  // falling trip. While a higher ratio is pending, the monitor checks that
  // level in the CLK-low half, and the change waits for that check, which
  // right after a wake comes one period after the two samples.
  // Samples taken before the first switching edge see the pin at its
  // open-circuit level, so the first sample that counts after a wake is
  // the one half a period into the run. The load pulls the pin down within
  // that half period, but the divider and a comparator left high by the
  // open-circuit pin take up to two periods more to follow it just under a
  // falling trip. A change to a lower ratio, which only a higher pin asks
  // for, therefore counts samples from 2.5 periods into the run.
  logic [2:0] pending_check;

  assign pending_check = {sample_ratio == RATIO_3_2 ? RATIO_1 : sample_ratio, 1'b1};

  logic       last_valid;
  logic [1:0] last_ratio;
  logic [1:0] settle;
  logic       last_settled;
  logic       resume;
  logic       confirmed;

  assign confirmed = sample_valid && last_valid && sample_ratio == last_ratio
                     && sample_ratio != ratio_q
                     && (last_settled || sample_ratio < ratio_q);

  always_ff @(posedge clk or negedge live)
    if (!live) begin
      mode       <= IDLE;
      ratio_q    <= RATIO_3_2;
      first_q    <= 1'b0;
      rail_out   <= 1'b0;
      last_valid <= 1'b0;
      last_ratio <= RATIO_3_2;
      settle       <= '0;
      last_settled <= 1'b0;
      resume       <= 1'b0;
    end else begin
      resume       <= 1'b0;
      last_valid   <= sample_valid;
      last_ratio   <= sample_ratio;
      last_settled <= settle == '0;
      if (settle != '0) settle <= settle - 2'd1;
      if (vin_compare_q)      rail_out <= cmpo_q;
      else if (vin_compare_r) rail_out <= cmpo_r;
      case (mode)
        IDLE:
          if (wake_ready) begin
            ratio_q <= sample_ratio;
            first_q <= cmpo_q;
            mode    <= SEARCH;
          end
        SEARCH: begin
          mode       <= wake_mode;
          ratio_q    <= wake_ratio;
          rail_out   <= wake_rail;
          last_valid <= 1'b0;
          settle     <= 2'd2;
        end
        PRECHARGE:
          if (confirmed)   ratio_q <= sample_ratio;
          else if (cmpo_q) mode    <= RUN;
        RUN:
          if (confirmed && sample_ratio > ratio_q) begin
            ratio_q <= sample_ratio;
            mode    <= GUARD;
          end else if (confirmed && check_r == pending_check) begin
            ratio_q <= sample_ratio;
            if (!cmpo_r) mode <= PRECHARGE;
          end
        default:
          if (confirmed) ratio_q <= sample_ratio;
          else if (!cmpo_q || ratio_q == RATIO_3_2) begin
            mode   <= RUN;
            resume <= 1'b1;
          end
      endcase
    end

  // Select the monitor threshold
  // In the search the selection changes every half period. In the
  // precharge the monitor compares VOUT with 0.8 times the lower of VIN
  // and the ratio times VIN, and while running with VIN, which chooses the
  // gate-drive rail. A guard compares with the ratio times VIN. While its
  // rail is on VOUT it compares with VIN in the CLK-low half too, so the
  // rail leaves VOUT once VOUT falls below VIN; on VIN the guard stays on one
  // threshold, since a monitor that changes threshold every half period kept
  // the simulator busy through guards of up to 300 us.
  logic [1:0] check_ratio;
  logic       check_derated;

  assign {check_ratio, check_derated} = check;

  always_comb begin
    case (mode)
      IDLE:      check = high_half ? first_check(sample_ratio)
                                   : second_check(sample_ratio, cmpo_q);
      SEARCH:    check = third_check(ratio_q, first_q, cmpo_r);
      PRECHARGE: check = {ratio_q == RATIO_3_2 ? RATIO_1 : ratio_q, 1'b1};
      RUN:       check = high_half || !(sample_valid && sample_ratio < ratio_q) ? CHECK_1
                                                                           : pending_check;
      default:   check = high_half || !rail_out ? {ratio_q == RATIO_3_2 ? RATIO_1 : ratio_q, 1'b0}
                                                : CHECK_1;
    endcase
  end

  assign sel1   = en & (check_ratio == RATIO_1);
  assign sel23  = en & (check_ratio == RATIO_2_3);
  assign sel12  = en & (check_ratio == RATIO_1_2);
  assign sel107 = en & (check_ratio == RATIO_3_2);
  assign der    = en & check_derated;

  assign pre         = en & (mode == PRECHARGE);
  assign vin_compare = sel1 & !der;

  // Choose the gate-drive rail
  // Both rail switches stay open through the wake search, so the passive
  // selector holds the rail until a comparison of VOUT against VIN, or
  // one that implies it, has been registered. The choice is then held
  // and follows every later comparison against VIN, also through a guard.
  // Leave the rail to the selector in two places where the pin can fall
  // under VOUT before the next comparison: the first period after a
  // guard, while the flying capacitors recharge from the pin, and 3/2
  // while VOUT is still below VIN, as after a precharge. The rail
  // capacitor then holds VHI at its last level, which is above both.
  logic rail_free;

  assign rail_free = mode == RUN && (resume || (ratio_q == RATIO_3_2 && !rail_out));
  assign vhiout    = en & (mode == RUN || mode == GUARD) & rail_out & !rail_free;
  assign vhiin     = en & (mode == RUN || mode == GUARD || mode == PRECHARGE) & !rail_out & !rail_free;

  // Map phases to clock halves
  // The PHA half carries phase B, so every run, after a wake or a ratio
  // change, starts in the phase that returns the flying capacitors' old
  // charge to VOUT.
  logic [11:1] half_a_set;
  logic [11:1] half_b_set;

  always_comb begin
    half_a_set = '0;
    half_b_set = '0;
    if (mode == RUN) begin
      half_a_set = phase_b_set(ratio_q);
      half_b_set = phase_a_set(ratio_q);
    end
  end

  // Hold each half's set while its phase is high
  // The registers change on the CLK edge while PHB may still be high, so
  // each latch passes a new set only while its own phase is low. The
  // clock generator holds both phases low while EN is low, which clears
  // the latches through the reset value of the state.
  logic [11:1] held_a;
  logic [11:1] held_b;

  always_latch
    if (!pha) held_a <= half_a_set;

  always_latch
    if (!phb) held_b <= half_b_set;

  // Hold the ratio-1 set through the dead times
  // Both phases of ratio 1 close the same switches, so they stay closed
  // from the first PHA on. The set drops at the CLK edge that leaves
  // ratio 1, before the next phase can close anything else. The latch is
  // cleared outside a run, so a run that resumes in ratio 1 after a guard
  // closes the set at its first PHA again and not at the CLK edge.
  logic ratio_one;
  logic static_one;

  assign ratio_one = mode == RUN && ratio_q == RATIO_1;

  always_latch
    if (!live || mode != RUN) static_one <= 1'b0;
    else if (pha) static_one <= ratio_one;

  // Run the phase generator only while switching
  // Its first phase A comes one dead time after the edge that starts a
  // run, as in steady operation, and it idles through the precharge, a
  // guard and sleep.
  assign phen = en & (mode == RUN);

  // Gate the outputs
  // EN gates every output directly, so the switches open at once and no
  // output is unknown while EN is low.
  assign sw    = {11{en}} & ((held_a & {11{pha}}) | (held_b & {11{phb}})
                             | (SET_1 & {11{ratio_one & static_one}}));
  assign ratio = {2{en}} & ratio_q;

endmodule

`ifdef COSIM

// Co-simulation top
// Silicon clears the flops whenever EN is low, but Verilog clears them only
// on an EN edge. EN is held high for the first picosecond so that an EN low
// from the start of a run reaches the flops as an edge.
module ratio_fsm_cosim (
  input  logic        clk,
  input  logic        en,
  input  logic        pha,
  input  logic        phb,
  input  logic [3:1]  cmp,
  input  logic        cmpo,
  output logic [11:1] sw,
  output logic        vhiin,
  output logic        vhiout,
  output logic        pre,
  output logic        sel1,
  output logic        sel23,
  output logic        sel12,
  output logic        sel107,
  output logic        der,
  output logic        phen,
  output logic [1:0]  ratio
);

  logic started = 1'b0;

  initial #0.001 started = 1'b1;

  ratio_fsm core (
    .clk    (clk),
    .en     (started ? en : 1'b1),
    .pha    (pha),
    .phb    (phb),
    .cmp    (cmp),
    .cmpo   (cmpo),
    .sw     (sw),
    .vhiin  (vhiin),
    .vhiout (vhiout),
    .pre    (pre),
    .sel1   (sel1),
    .sel23  (sel23),
    .sel12  (sel12),
    .sel107 (sel107),
    .der    (der),
    .phen   (phen),
    .ratio  (ratio)
  );

endmodule

`endif
