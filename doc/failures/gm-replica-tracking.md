# Gm replica no longer tracking the widened pair

After the Gm pair grew to 240 um, the one-finger replica that sets the Gm gate bias sat at a higher current density than the pair. The tail node rose and the Gm pair kept only 13 mV beyond saturation at slow_cold.

Fix: a replica of three Gm fingers with 3.2 kohm under it, which leaves the Gm pair 68 mV and the tail 65 mV at slow_cold.
