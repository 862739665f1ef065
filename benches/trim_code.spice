* Trim pins from a signed code, 0 unless a row sets it

.param code=0
.param trim_magnitude={abs(code)}
Vtrim5 TRIM5 0 {code > 0 ? vdd : 0}
Vtrim4 TRIM4 0 {vdd * (floor(trim_magnitude / 16) - 2 * floor(trim_magnitude / 32))}
Vtrim3 TRIM3 0 {vdd * (floor(trim_magnitude / 8) - 2 * floor(trim_magnitude / 16))}
Vtrim2 TRIM2 0 {vdd * (floor(trim_magnitude / 4) - 2 * floor(trim_magnitude / 8))}
Vtrim1 TRIM1 0 {vdd * (floor(trim_magnitude / 2) - 2 * floor(trim_magnitude / 4))}
Vtrim0 TRIM0 0 {vdd * (trim_magnitude - 2 * floor(trim_magnitude / 2))}
