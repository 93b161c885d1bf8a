* ==============================================================================
* trim_code.spice    Trim nodes of the fixture from the parameter trim
* ==============================================================================

* trim is the signed code, -32 to 31. Bit k of trim + 64 is the two's
* complement bit, so trim5 is high for negative codes.
.param trim_word = {trim + 64}
vtrim0 trim0 0 {vdd_core * (floor(trim_word / 1)  - 2 * floor(trim_word / 2))}
vtrim1 trim1 0 {vdd_core * (floor(trim_word / 2)  - 2 * floor(trim_word / 4))}
vtrim2 trim2 0 {vdd_core * (floor(trim_word / 4)  - 2 * floor(trim_word / 8))}
vtrim3 trim3 0 {vdd_core * (floor(trim_word / 8)  - 2 * floor(trim_word / 16))}
vtrim4 trim4 0 {vdd_core * (floor(trim_word / 16) - 2 * floor(trim_word / 32))}
vtrim5 trim5 0 {vdd_core * (floor(trim_word / 32) - 2 * floor(trim_word / 64))}

* The pin drivers' outputs start at their driven levels. Without this the
* operating point of the loop deck at tt, -40 C and code -32 failed every
* stepping method with the drivers' nodes at nan (failure F44).
.nodeset v(pin_trim0)={vdd_core * (floor(trim_word / 1)  - 2 * floor(trim_word / 2))}
+        v(pin_trim1)={vdd_core * (floor(trim_word / 2)  - 2 * floor(trim_word / 4))}
+        v(pin_trim2)={vdd_core * (floor(trim_word / 4)  - 2 * floor(trim_word / 8))}
+        v(pin_trim3)={vdd_core * (floor(trim_word / 8)  - 2 * floor(trim_word / 16))}
+        v(pin_trim4)={vdd_core * (floor(trim_word / 16) - 2 * floor(trim_word / 32))}
+        v(pin_trim5)={vdd_core * (floor(trim_word / 32) - 2 * floor(trim_word / 64))}
