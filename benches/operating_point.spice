* bias current into the IP, shared by every bench; the follower sinks copy 0.4 of it
.param ibias=6u
