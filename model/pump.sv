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
    current = 0.0;
    conductance = 0.0;
    target = 0.0;
  end

  // Sum the pump currents into vctrl
  always @(up or dn or code or preset or enable or vctrl) begin
    real sum;
    sum = leak_a;
    if (enable === 1'b1 && !$isunknown(code)) begin
      if (up === 1'b1 && vctrl < vdd_v - COMPLIANCE_V) sum = sum + up_a[code];
      if (dn === 1'b1 && vctrl > COMPLIANCE_V) sum = sum - dn_a[code];
    end
    current = sum;
    conductance = (enable === 1'b1 && preset === 1'b1) ? 1.0 / preset_ohm : 0.0;
    target = vmid_v;
  end

endmodule
