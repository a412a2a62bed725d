.subckt stray_continuation da db ga gb s b
* a comment
+ w=4u
Cw0 da ga 1f
.ends stray_continuation
