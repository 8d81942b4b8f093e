* DIS low, with the stage bench's starting guess
Vdis DIS 0 0
.include @ROOT@/benches/stage_operating_point.inc
