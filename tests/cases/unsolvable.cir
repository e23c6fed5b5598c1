* Deliberate test input: with v(k) at 1 the source bloop has no solution, so
* every analysis of this circuit fails. The guard tests run it with k at 0 and
* then at 1, and the figure after the failure must not be printed.
Vk k 0 0
Bloop c 0 V = v(k) > 0.5 ? (v(c) > 0.5 ? 0 : 1) : 0
Rc c 0 1k
Vin a 0 dc 1 ac 1 PWL(0 1 1u 1)
Rtop a b 1k
Rbottom b 0 1k
Cb b 0 1p
