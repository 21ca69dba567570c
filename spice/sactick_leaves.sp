* Sactick's leaf blocks, for decks run outside signoff (make run, tests). signoff supplies these
* cells itself from signoff/sactick.toml and drops a deck's own copies.
.include spice/bias.sp
.include spice/ldo.sp
.include spice/rro.sp
.include spice/hrro.sp
.include spice/cro.sp
.include spice/lvlshift.sp
