* frame-rate mode in Mfps (10, 20 or 50) and its bias current into the IP, shared by every bench
* The follower sinks copy 0.4 of IBIAS. 10 Mfps keeps IBIAS times the integration time near the 20 Mfps
* value, while 50 Mfps needs 15 uA for the mirror to follow a light step within its 13 ns window.
.param mode=20
.param ibias={mode == 10 ? 2.5u : mode == 50 ? 15u : 6u}
