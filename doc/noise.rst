Ladder noise
============

The input-referred noise over 1 to 250 Hz is 42.7 uVrms at tt_27C, 39.5 at ss_0C
and 48.4 at ff_70C (filter bench at the calibrated code, FDDTA extracted, CI run
of commit c8df241), against the specification's 60 uVrms. The ladder alone with its
rail trimmed to 250 Hz gives 42.65, 37.95 and 50.88 uVrms with the FDDTAs extracted
and 42.66, 37.96 and 50.91 on the schematic (ladder_noise bench), so the drawn
core's wiring changes the noise by 0.1% or less. The stretch row of 45 uVrms is
met at tt_27C and ss_0C and missed at ff_70C.

The first whole-circuit version gave 60.3 uVrms at tt_27C and 83.5 at ff_70C.
Every unit device was then made twice as wide and every node capacitor twice as
large. At the same cutoff this halves the noise power of every source whose
current noise grows with Gm, and since a narrow gate tunnels in proportion to its
length only, it also halves the tunnelling per unit of Gm, which lifted the gain
at ff_70C from -9.3 to -6.9 dB and with it the input-referred figure there. The
core current doubles (total power 0.590 uW at tt_27C) and the ladder's capacitors
grow to 481 pF, about 0.32 mm2.

Where the noise came from
-------------------------

The shares below are from the earlier version, before the unit was doubled.

An exploratory .noise run of the filter bench's measurement deck at tt_27C (code 67,
schematic, not kept in the project), with the contributions summed by
device role, put all but 0.1% of the output noise in the ladder. Within the ladder
the shares of the noise power were:

.. list-table::
   :header-rows: 1

   * - Source
     - Share
   * - Common-mode inverters, channel thermal noise (pMOS and nMOS)
     - 25%
   * - Common-mode inverters, flicker noise
     - 17%
   * - Input inverters, flicker noise
     - 14%
   * - Input inverters, channel thermal noise
     - 12%
   * - Gate tunnelling shot noise (all devices)
     - 14%

The common-mode inverters carry more than their share because each ladder node has
four of them at half size (two in each OTA of an FDDTA), and their noise currents
add on the node while their signal currents cancel. An earlier version with
0.75/9 um common-mode pMOS gave 66.8 uVrms in the same kind of run, with 24% of the power in that pMOS's
flicker noise; the pMOS was then made the full 1.5/18 um input unit.

