// Converter real-number model

`timescale 1ns / 1ps

module rolling_ratio_model (
  input  logic       clk,
  input  logic       en,
  input  real        vin,
  input  real        vout,
  input  real        vdd,
  output real        iin,
  output real        iout,
  output real        idd,
  output logic [1:0] ratio,
  output logic       awake
);

  localparam real STEP_NS = 1.0;

  // Block parameters, one entry for each ratio code (3/2, 1, 2/3, 1/2)
  real  rout [4];
  real  plate_in_cap [4];
  real  plate_out_cap [4];
  real  drive_cap [4];
  real  sense_in_g [4];
  real  sense_out_g [4];
  real  idd_run [4];
  logic known [4];
  real  trip_rise [1:3];
  real  trip_hyst [1:3];
  real  settle_ns;
  real  drive_ns;
  real  frequency;

  // Read the parameters
  // Every parameter comes from the block runs. A missing one stops the run,
  // so that no default can stand in for a measured value. A bench may leave
  // out whole ratios that its run never reaches; the model stops if it
  // switches in one of them.
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: parameter %s missing", name);
    return value;
  endfunction

  initial begin
    for (int code = 0; code < 4; code++) begin
      known[code] = $test$plusargs($sformatf("rout%0d=", code));
      if (known[code]) begin
        rout[code]          = required($sformatf("rout%0d", code));
        plate_in_cap[code]  = required($sformatf("cpin%0d", code));
        plate_out_cap[code] = required($sformatf("cpout%0d", code));
        drive_cap[code]     = required($sformatf("cdrive%0d", code));
        sense_in_g[code]    = required($sformatf("gin%0d", code));
        sense_out_g[code]   = required($sformatf("gout%0d", code));
        idd_run[code]       = required($sformatf("idd%0d", code));
      end
    end
    if (!(known[0] || known[1] || known[2] || known[3])) $fatal(1, "model: no ratio has parameters");
    for (int trip = 1; trip <= 3; trip++) begin
      trip_rise[trip] = required($sformatf("rise%0d", trip));
      trip_hyst[trip] = required($sformatf("hyst%0d", trip));
    end
    settle_ns = required("settle_ns");
    drive_ns  = required("drive_ns");
    frequency = required("frequency");
  end

  function automatic real ratio_value(input logic [1:0] code);
    case (code)
      2'd0:    return 1.5;
      2'd1:    return 1.0;
      2'd2:    return 2.0 / 3.0;
      default: return 0.5;
    endcase
  endfunction

  // Track the analog settling after EN
  realtime enabled_at;
  logic    settled;

  always @(posedge en) enabled_at = $realtime;

  // Compare the pin with each trip
  // The comparator watches its rising tap while low and its falling tap
  // while high, so the falling trip is the rising one less the hysteresis.
  logic [3:1] cmp;
  logic       cmpo;
  logic       sel1, sel23, sel12, sel107, der;
  real        threshold;

  always #(STEP_NS) begin
    settled = en && ($realtime - enabled_at >= settle_ns);
    for (int trip = 1; trip <= 3; trip++)
      cmp[trip] = settled && vin > (cmp[trip] ? trip_rise[trip] - trip_hyst[trip] : trip_rise[trip]);

    // Compare the output with k VIN
    threshold = (sel1 ? 1.0 : sel23 ? 2.0 / 3.0 : sel12 ? 0.5 : sel107 ? 1.07 : 0.0) * (der ? 0.8 : 1.0) * vin;
    cmpo      = settled && vout > threshold;
  end

  // Run the two phases while PHEN is high
  // PHEN rises just after the edge that starts a run, while CLK is high,
  // so the first phase is phase A of that same period.
  logic phen, phase_on, pha, phb;

  assign phase_on = phen;
  assign pha      = phase_on & clk;
  assign phb      = phase_on & ~clk;

  // Ratio logic of the product
  logic [11:1] switches;
  logic        vhiin, vhiout, pre;

  ratio_fsm logic_core (
    .clk    (clk),
    .en     (en),
    .pha    (pha),
    .phb    (phb),
    .cmp    (cmp),
    .cmpo   (cmpo),
    .sw     (switches),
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

  // Switch once the first phase has passed the shifters and drivers
  realtime first_phase_at;
  logic    phase_seen;

  always @(posedge pha or negedge phase_on)
    if (!phase_on) phase_seen <= 1'b0;
    else if (!phase_seen) begin
      phase_seen     <= 1'b1;
      first_phase_at <= $realtime;
    end

  always #(STEP_NS) awake = en && phase_seen && ($realtime - first_phase_at >= drive_ns);

  // Averaged power stage
  // iout = (M VIN - VOUT) / R(M), less the plates' charge lifted from VOUT,
  //        the sensing current of VOUT and, with the rail on VOUT, the drive
  // iin  = M times the transferred current, plus the plates' charge lifted
  //        from VIN, the sensing current of VIN and, with the rail on VIN,
  //        the drive; the drive is Cdrive(M) VHI f from the rail
  // idd  = Idd(M) while switching
  real m, vhi, transfer, drive;
  logic rail_out;

  always #(STEP_NS) begin
    m        = ratio_value(ratio);
    rail_out = vout > vin;
    vhi      = rail_out ? vout : vin;
    if (awake) begin
      if (!known[ratio]) $fatal(1, "model: ratio code %0d has no parameters", ratio);
      transfer = (m * vin - vout) / rout[ratio];
      drive    = drive_cap[ratio] * vhi * frequency;
      iout     = transfer - plate_out_cap[ratio] * vout * frequency - sense_out_g[ratio] * vout
                 - (rail_out ? drive : 0.0);
      iin      = m * transfer + plate_in_cap[ratio] * vin * frequency + sense_in_g[ratio] * vin
                 + (rail_out ? 0.0 : drive);
      idd      = idd_run[ratio];
    end else begin
      iout = 0.0;
      iin  = 0.0;
      idd  = 0.0;
    end
  end

endmodule
