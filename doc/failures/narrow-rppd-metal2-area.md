# Metal2 area at narrow resistor heads

Splitting the baseband loads RLBP and RLBN into two parallel 0.5 um wide segments failed the kit's DRC rule M2.d (0.144 um2 minimum Metal2 area) at every head. The Via2 landing of the resistor procedure is 0.3 um square, and on a 1 um wide rppd the generator's own Metal2 had made up the area.

The procedure now draws a 0.4 um square Metal2 pad at both heads of every rppd, so the narrowest segment passes too. The segments stay at the rppd minimum width of 0.5 um, and because the head resistance scales as 1/w, two of them in parallel keep the resistance of the 1 um resistor within 0.6%.
