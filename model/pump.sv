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

  // Charge of a lone pulse
  // The detector and pump deliver a charge per ps of skew that differs from the DC currents,
  // by one share near lock and by another on longer pulses. The pump therefore runs boost off
  // its DC current for the first boost_span of each stretch in which one output is high alone,
  // and tail off it after that.
  real boost;
  real boost_span_ns;
  real tail;
  bit  up_alone;
  bit  dn_alone;
  real up_alone_ns;
  real dn_alone_ns;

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
    boost = model_params::get("pump_boost");
    boost_span_ns = model_params::get("pump_boost_span") * 1.0e9;
    tail = model_params::get("pump_tail");
    if (boost <= -1.0 || tail <= -1.0 || boost_span_ns < 0.0)
      $fatal(1, "model: pump_boost %g and pump_tail %g must exceed -1 and pump_boost_span %g s must not be negative",
             boost, tail, boost_span_ns * 1.0e-9);
    up_alone = 1'b0;
    dn_alone = 1'b0;
    up_alone_ns = 0.0;
    dn_alone_ns = 0.0;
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

  function automatic real gain(bit alone, real since_ns);
    if (!alone) return 1.0;
    return ($realtime - since_ns < boost_span_ns - 1.0e-9) ? 1.0 + boost : 1.0 + tail;
  endfunction

  // Sum the pump currents into vctrl
  task automatic update();
    real sum;
    track_alone();
    sum = leak_a;
    if (enable === 1'b1 && !$isunknown(code)) begin
      if (up === 1'b1 && vctrl < vdd_v - COMPLIANCE_V) sum = sum + up_a[code] * gain(up_alone, up_alone_ns);
      if (dn === 1'b1 && vctrl > COMPLIANCE_V) sum = sum - dn_a[code] * gain(dn_alone, dn_alone_ns);
    end
    current = sum;
    conductance = (enable === 1'b1 && preset === 1'b1) ? 1.0 / preset_ohm : 0.0;
    target = vmid_v;
  endtask

  always @(up or dn or code or preset or enable or vctrl)
    update();

  // Switch to the tail on time
  always @(posedge up_alone or posedge dn_alone) begin
    #(boost_span_ns);
    update();
  end

endmodule
