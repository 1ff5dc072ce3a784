# basq_sampler: gate overstress while the hold node is reacquired

With the capacitor top boosted to VIN + 0.97 VDD, a track phase that starts from a held 0.85 V toward a
1.35 V input puts 2.4 V between G and the VS end of the channel for a few nanoseconds at fast_hot
(sampler_stress, schematic). We limited the boost with a 65 fF capacitor CG from G to VSS, which shares the
bootstrap charge so that G sits about 0.72 VDD above VIN. That costs on-resistance at slow_cold, where the
tracking error is still far inside 0.1 mV. The shared charge leaves the bootstrap capacitor below VDD when its
bottom returns to VSS, which forward-biased the well of the CT-side PMOS devices by 0.69 V. Those devices now
sit in a switched well NW (MW1, MW2 and a 20 fF capacitor CNW), and the forward bias fell to 0.08 V.

The middle node between the two switches overshot VDD when VIN stepped to VDD in hold. MS1 went to minimum
width and the middle-node pull-up MM to W = 1 um, L = 0.15 um. Long-channel delay inverters injected enough
channel charge to swing their outputs 0.45 V past the rails, so the hold delay now comes from minimum
inverters loaded with small MIM capacitors.
