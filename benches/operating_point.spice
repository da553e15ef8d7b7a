* frame-rate mode in Mfps (10, 20 or 50) and its bias current into the IP, shared by every bench; the
* follower sinks copy 0.4 of IBIAS, and a mode keeps IBIAS times the integration time about constant
.param mode=20
.param ibias={mode == 10 ? 2.5u : mode == 50 ? 15u : 6u}
