* FUGUE clocked history: a point block run on the constraint circuit
*@point
{alter}
reset
save {saves}
tran 1p {tstop} 0 {maxstep}
{measures}
