* L_G at its drawn value. Configurations whose corners carry no lg_scale include this file; the L_G
* tolerance corners set lg_scale as a corner parameter instead.
.param lg_scale=1
