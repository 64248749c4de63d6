* TRIM0 to TRIM4 of reuvmon_io at VDD levels for the code in the parameter code (two's complement, -16 to
* +15). Each pin follows the bench's vdd node, so the code also holds on a supply ramp. alterparam code=N and
* reset load another code in the same run, which keeps the sample's mismatch.
.param trim_unsigned={code < 0 ? code + 32 : code}
.param trim_b0={floor(trim_unsigned) - 2 * floor(trim_unsigned / 2)}
.param trim_b1={floor(trim_unsigned / 2) - 2 * floor(trim_unsigned / 4)}
.param trim_b2={floor(trim_unsigned / 4) - 2 * floor(trim_unsigned / 8)}
.param trim_b3={floor(trim_unsigned / 8) - 2 * floor(trim_unsigned / 16)}
.param trim_b4={floor(trim_unsigned / 16) - 2 * floor(trim_unsigned / 32)}
etrim0 trim0 0 vdd 0 {trim_b0}
etrim1 trim1 0 vdd 0 {trim_b1}
etrim2 trim2 0 vdd 0 {trim_b2}
etrim3 trim3 0 vdd 0 {trim_b3}
etrim4 trim4 0 vdd 0 {trim_b4}
