# Logic: EN raised on the clock that EN starts

**What failed.** In bench loop's deck with kniq_ctrl in d_cosim (scratch runs on the branch that put
the logic into the deck), EN never rose at tt in an 18 ns run, and REF never switched: the sequencer
left Idle for Bias, and so raised EN, on a CKL edge, and no CKL edge came. At ff the divider gave a
few edges of its own at power-up, so the sequence started there by chance (the loop released 1.09 ns
after the start, before the IP had powered up).

**Cause.** CKL is REF divided by 8 (kniq_div8), REF is the line's first tap, and the input reaches it
through the shaping cell and cell 0, which the bias starves; kniq_bias is enabled by EN. kniq_seq
drove EN low in Idle, the state after reset, and high from Bias on: the logic waited for a clock
that only its own EN could start. The logic bench and bench cosim_ctrl clock the logic from an ideal
source, so neither could see it.

**Fix.** EN is high in every state and from reset on (kniq_seq's en_o, kniq_ctrl's output register's
reset value, the d_cosim wrapper's reset vector, the mirror's Seq.en): the bias starts with the
supply, REF and CKL run, and the sequence goes on as before (PRESET high in Idle and Bias holds VCTRL
at VMID). The logic has no power-down of the IP any more; one would need a clock that does not come
through the biased line (the input's receiver straight into the divider), which is a change of the
analog IP. Checked: tests/rtl/tb_kniq_ctrl and tb_kniq_ctrl_cosim (EN high at reset and never low
after the release), tests/test_logic.py, tests/test_cosim_path.py, and bench cosim_ctrl at tt
(`signoff sim signoff/kniq.toml cosim_ctrl --corner tt_0.70V_25C`: en_min_v = 0.7 V from 1 ns on,
the rest of its timeline unchanged).
