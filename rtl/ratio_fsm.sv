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
  output logic        der,
  output logic        phen,
  output logic [1:0]  ratio
);

  localparam logic [1:0] RATIO_3_2 = 2'b00;
  localparam logic [1:0] RATIO_1   = 2'b01;
  localparam logic [1:0] RATIO_2_3 = 2'b10;
  localparam logic [1:0] RATIO_1_2 = 2'b11;

  localparam logic [1:0] IDLE      = 2'd0;
  localparam logic [1:0] PRECHARGE = 2'd1;
  localparam logic [1:0] RUN       = 2'd2;
  localparam logic [1:0] GUARD     = 2'd3;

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
  // period for a marginal flop to resolve.
  logic [3:1] cmp_q;
  logic cmpo_q;
  logic vin_compare;
  logic vin_compare_q;

  always_ff @(negedge clk or negedge en)
    if (!en) begin
      cmp_q         <= '0;
      cmpo_q        <= 1'b0;
      vin_compare_q <= 1'b0;
    end else begin
      cmp_q         <= cmp;
      cmpo_q        <= cmpo;
      vin_compare_q <= vin_compare;
    end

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

  // Choose the ratio and the mode
  // The first valid sample sets the ratio. The output must then be within
  // 20 % of the lower of VIN and the ratio times VIN, or the precharge fills
  // it first. The margin is wide because the pin rises by up to 16 % while
  // the tag sleeps and the converter draws nothing. A change to a lower ratio keeps every switch open until the
  // output is below the new ratio times VIN, so the converter never runs
  // backwards into the pin.
  logic [1:0] mode;
  logic       swap;
  logic [1:0] ratio_q;
  logic       last_valid;
  logic [1:0] last_ratio;
  logic       confirmed;

  assign confirmed = sample_valid && last_valid && sample_ratio == last_ratio
                     && sample_ratio != ratio_q;

  always_ff @(posedge clk or negedge live)
    if (!live) begin
      mode       <= IDLE;
      swap       <= 1'b0;
      ratio_q    <= RATIO_3_2;
      last_valid <= 1'b0;
      last_ratio <= RATIO_3_2;
    end else begin
      last_valid <= sample_valid;
      last_ratio <= sample_ratio;
      case (mode)
        IDLE:
          if (sample_valid) begin
            ratio_q <= sample_ratio;
            mode    <= cmpo_q ? RUN : PRECHARGE;
          end
        PRECHARGE:
          if (confirmed)   ratio_q <= sample_ratio;
          else if (cmpo_q) mode    <= RUN;
        RUN:
          if (confirmed) begin
            ratio_q <= sample_ratio;
            swap    <= 1'b1;
            if (sample_ratio > ratio_q) mode <= GUARD;
          end
        default:
          if (confirmed)                               ratio_q <= sample_ratio;
          else if (!cmpo_q || ratio_q == RATIO_3_2) mode    <= RUN;
      endcase
    end

  // Select the monitor threshold
  // Before switching the monitor compares VOUT with 0.8 times the lower
  // of VIN and the ratio times VIN, in a guard with the ratio times VIN,
  // and while running with VIN, which chooses the gate-drive rail.
  logic [1:0] watched;

  always_comb begin
    watched = (mode == IDLE) ? sample_ratio : ratio_q;
    sel1    = 1'b0;
    sel23   = 1'b0;
    sel12   = 1'b0;
    if (mode == RUN || watched == RATIO_3_2 || watched == RATIO_1) sel1 = 1'b1;
    else if (watched == RATIO_2_3)                                  sel23 = 1'b1;
    else                                                            sel12 = 1'b1;
    sel1  = en & sel1;
    sel23 = en & sel23;
    sel12 = en & sel12;
  end

  assign der         = en & (mode == IDLE || mode == PRECHARGE);
  assign pre         = en & (mode == PRECHARGE);
  assign vin_compare = sel1 & !der;

  // Choose the gate-drive rail
  // The rail follows the monitor once it has compared VOUT with VIN, and
  // the ratio before that (VOUT in 3/2). Both rail switches stay open
  // until the first sample and in sleep, when the passive selector holds
  // the rail.
  logic out_high;

  assign out_high = vin_compare_q ? cmpo_q : ratio_q == RATIO_3_2;
  assign vhiout   = en & (mode == RUN || mode == GUARD) & out_high;
  assign vhiin    = en & (mode != IDLE) & !vhiout;

  // Map phases to clock halves
  // After a ratio change the PHA half carries phase B, so the new ratio
  // starts in the phase that returns the old charge to VOUT.
  logic [11:1] half_a_set;
  logic [11:1] half_b_set;

  always_comb begin
    half_a_set = '0;
    half_b_set = '0;
    if (mode == RUN) begin
      half_a_set = swap ? phase_b_set(ratio_q) : phase_a_set(ratio_q);
      half_b_set = swap ? phase_a_set(ratio_q) : phase_b_set(ratio_q);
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
    .der    (der),
    .phen   (phen),
    .ratio  (ratio)
  );

endmodule

`endif
