// Charge pump with preset and hold
`timescale 1ns/1fs

module model_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] code,
  input  logic       preset,
  input  logic       enable,
  input  real        vctrl,
  output real        current,
  output real        conductance,
  output real        target
);

  // Output resistance of the dump amplifier in preset
  // 1.5 kohm reproduces the cp bench's preset error after 160 ns at typ.
  localparam real PRESET_OHM_DEFAULT = 1.5e3;

  // Pump currents stop this close to the rails
  localparam real COMPLIANCE_V = 0.10;

  real up_a [16];
  real dn_a [16];
  real leak_a;
  real vmid_v;
  real vdd_v;
  real preset_ohm;

  // Net charge per cycle against skew
  // The table holds the net charge per reference cycle that the transistor detector and pump
  // deliver with fb skew behind ref, measured at pump_code, and its zero is pfd_offset. A lone
  // up or dn stretch of length w therefore delivers the table's charge at pfd_offset +/- w,
  // scaled to the code by the DC currents, and the overlap adds nothing, because the table
  // already holds the reset pulse and the mismatch.
  localparam int MAX_POINTS = 32;
  int  table_code;
  int  up_count;
  int  dn_count;
  real up_ns [MAX_POINTS + 1];
  real up_q [MAX_POINTS + 1];
  real dn_ns [MAX_POINTS + 1];
  real dn_q [MAX_POINTS + 1];
  bit  up_alone;
  bit  dn_alone;
  real up_alone_ns;
  real dn_alone_ns;
  int  up_stretch;
  int  dn_stretch;

  initial begin
    string key;
    up_a[0] = 0.0;
    dn_a[0] = 0.0;
    for (int k = 1; k < 16; k++) begin
      $sformat(key, "icp_up_%0d", k);
      up_a[k] = model_params::get(key);
      $sformat(key, "icp_dn_%0d", k);
      dn_a[k] = model_params::get(key);
    end
    leak_a = model_params::get("leak");
    vmid_v = model_params::get("vmid");
    vdd_v = model_params::get("vdd");
    preset_ohm = model_params::get_or("preset_r", PRESET_OHM_DEFAULT);
    read_table();
    up_alone = 1'b0;
    dn_alone = 1'b0;
    up_alone_ns = 0.0;
    dn_alone_ns = 0.0;
    up_stretch = 0;
    dn_stretch = 0;
    current = 0.0;
    conductance = 0.0;
    target = 0.0;
  end

  // Time each output spends high alone
  task automatic track_alone();
    bit up_now;
    bit dn_now;
    up_now = up === 1'b1 && dn !== 1'b1;
    dn_now = dn === 1'b1 && up !== 1'b1;
    if (up_now && !up_alone) up_alone_ns = $realtime;
    if (dn_now && !dn_alone) dn_alone_ns = $realtime;
    up_alone = up_now;
    dn_alone = dn_now;
  endtask

  // Table of lone charge against lone time, one side at a time
  task automatic read_table();
    string key;
    int  count;
    real offset;
    real skew [MAX_POINTS];
    real charge [MAX_POINTS];
    table_code = $rtoi(model_params::get("pump_code"));
    count = $rtoi(model_params::get("pump_points"));
    offset = model_params::get("pfd_offset");
    if (table_code < 1 || table_code > 15 || count < 2 || count > MAX_POINTS)
      $fatal(1, "model: pump_code %0d must lie in 1 to 15 and pump_points %0d in 2 to %0d",
             table_code, count, MAX_POINTS);
    for (int k = 0; k < count; k++) begin
      $sformat(key, "pump_skew%0d", k);
      skew[k] = model_params::get(key);
      $sformat(key, "pump_charge%0d", k);
      charge[k] = model_params::get(key);
      if (k > 0 && !(skew[k] > skew[k - 1] && charge[k] >= charge[k - 1]))
        $fatal(1, "model: pump point %0d does not rise in skew, or falls in charge, from point %0d", k, k - 1);
    end
    up_count = 1;
    dn_count = 1;
    up_ns[0] = 0.0;
    up_q[0] = 0.0;
    dn_ns[0] = 0.0;
    dn_q[0] = 0.0;
    for (int k = 0; k < count; k++)
      if (skew[k] > offset + 1.0e-15) begin
        up_ns[up_count] = (skew[k] - offset) * 1.0e9;
        up_q[up_count] = charge[k];
        up_count++;
      end
    for (int k = count - 1; k >= 0; k--)
      if (skew[k] < offset - 1.0e-15) begin
        dn_ns[dn_count] = (offset - skew[k]) * 1.0e9;
        dn_q[dn_count] = -charge[k];
        dn_count++;
      end
    if (up_count < 2 || dn_count < 2 || up_q[1] <= 0.0 || dn_q[1] <= 0.0)
      $fatal(1, "model: the pump table needs charge of each sign either side of pfd_offset %g s", offset);
  endtask

  // Current of the table segment that holds the lone time
  function automatic real lone_current(bit up_side, real since_ns);
    real elapsed;
    int  count;
    int  j;
    elapsed = $realtime - since_ns + 1.0e-6;
    count = up_side ? up_count : dn_count;
    j = 0;
    while (j < count - 2 && elapsed >= (up_side ? up_ns[j + 1] : dn_ns[j + 1]))
      j++;
    if (up_side)
      return (up_q[j + 1] - up_q[j]) / ((up_ns[j + 1] - up_ns[j]) * 1.0e-9);
    return (dn_q[j + 1] - dn_q[j]) / ((dn_ns[j + 1] - dn_ns[j]) * 1.0e-9);
  endfunction

  // Sum the pump currents into vctrl
  task automatic update();
    real sum;
    real scale;
    track_alone();
    sum = leak_a;
    if (enable === 1'b1 && !$isunknown(code) && code != 0) begin
      scale = (up_a[code] + dn_a[code]) / (up_a[table_code] + dn_a[table_code]);
      if (up_alone && vctrl < vdd_v - COMPLIANCE_V) sum = sum + scale * lone_current(1'b1, up_alone_ns);
      if (dn_alone && vctrl > COMPLIANCE_V) sum = sum - scale * lone_current(1'b0, dn_alone_ns);
    end
    current = sum;
    conductance = (enable === 1'b1 && preset === 1'b1) ? 1.0 / preset_ohm : 0.0;
    target = vmid_v;
  endtask

  always @(up or dn or code or preset or enable or vctrl)
    update();

  // Step through the table's segments while a lone stretch lasts
  always @(posedge up_alone) begin : up_segments
    int stretch;
    up_stretch++;
    stretch = up_stretch;
    for (int j = 1; j < up_count - 1; j++) begin
      #(up_ns[j] - up_ns[j - 1]);
      if (!up_alone || stretch != up_stretch) disable up_segments;
      update();
    end
  end

  always @(posedge dn_alone) begin : dn_segments
    int stretch;
    dn_stretch++;
    stretch = dn_stretch;
    for (int j = 1; j < dn_count - 1; j++) begin
      #(dn_ns[j] - dn_ns[j - 1]);
      if (!dn_alone || stretch != dn_stretch) disable dn_segments;
      update();
    end
  end

endmodule
