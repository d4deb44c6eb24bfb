.subckt divider VDD VCLK VSS CKP CKN RST IB0 IB1 IB2 DIV

* DCO CYCLES SINCE RELEASE
* A 1 uF node charged at the DCO frequency counts cycles, one volt a cycle. The
* large capacitance keeps the current through the decks' 1 Gohm rshunt below
* 1e-9 of the charging current after thousands of cycles. While RST is high,
* 10 kS pulls the count to zero within about 0.5 ns, which stands for the reset
* of the flip-flops. The charge is held off in the DC solution, where the logic
* has not yet asserted RST and the node would have no finite voltage.
Bcount 0 count I = u(time - 1e-15) * 1e-6 * (v(CKP) - v(CKN)) * {bdco_hz_per_v} * 0.5 * (1 - tanh(50 * (v(RST) - 0.6)))
+ - 1e4 * v(count) * 0.5 * (1 + tanh(50 * (v(RST) - 0.6)))
Ccount count 0 1u

* OUTPUT EDGES
* DIV rises when the count reaches bdiv_first and every 32 cycles after, so
* bdiv_first holds the transistor divider's release latency at the corner.
Bdiv divs VSS V = v(VCLK) * 0.5 * (1 + tanh({bdiv_edge_gain} * sin(6.283185307 * (v(count) - {bdiv_first}) / 32)))
+ * 0.5 * (1 + tanh(2 * (v(count) - {bdiv_first} + 8))) * 0.5 * (1 - tanh(50 * (v(RST) - 0.6)))
Rdiv divs DIV 100
Rib0 IB0 VSS 10k
Rib1 IB1 VSS 10k
Rib2 IB2 VSS 10k
.ends divider
