* ---------------------------------------------------------------------------
* core_noise.sp    Input-referred current noise at 1 MHz
* ---------------------------------------------------------------------------

* kit resistors against an ideal one
* Output times input noise of a lone resistor is 4kT for pure thermal noise,
* so each kit resistor must match the ideal resistor of the same run.
let noise_thermal_tolerance = 0.1
let rppd_thermal_ratio  = thermal_rppd / thermal_reference
let rhigh_thermal_ratio = thermal_rhigh / thermal_reference
echo "rppd_thermal_ratio = $&rppd_thermal_ratio"
echo "rhigh_thermal_ratio = $&rhigh_thermal_ratio"
let noise_thermal_ok = 0
let noise_thermal_ok = (abs(rppd_thermal_ratio - 1) le noise_thermal_tolerance) & (abs(rhigh_thermal_ratio - 1) le noise_thermal_tolerance)

* input-referred density
let noise_zt = abs(transimpedance)
let in_pa = 1e12 * noise_output / noise_zt
let noise_ok = 0
let noise_ok = (noise_output gt 0) & (noise_zt gt 0) & (in_pa gt 0)

* verdict
if noise_thermal_ok eq 0
  echo "Error: a kit resistor does not make thermal noise"
end
if noise_ok eq 0
  echo "Error: no output noise or transimpedance at 1 MHz"
end
if (noise_thermal_ok eq 1) & (noise_ok eq 1) & (core_ok eq 1)
  echo "in_pa = $&in_pa"
end
