Ladder noise
============

The input-referred noise over 1 to 250 Hz is 42.8 uVrms at tt_27C, 38.9 at ss_0C
and 52.1 at ff_70C (filter bench at the calibrated code, FDDTA extracted, CI run
of commit d11dd99), against the specification's 60 uVrms. The ladder alone with its
rail trimmed to 250 Hz gives 42.78, 37.98 and 51.52 uVrms with the FDDTAs extracted
(same CI run) and 42.79, 37.99 and 51.55 on the schematic (ladder_noise bench, an
earlier run on the same ladder), so the drawn core's wiring changes the noise by
0.1% or less. At ff_70C the whole circuit is 0.6 uVrms above the ladder alone. The
earlier CI run of a10ff86 gave 47.8 uVrms there for the whole circuit, with vcm held
7 mV low by a leak of the switched-off vcm_cal. The stretch row of 45 uVrms is
met at tt_27C and ss_0C and missed at ff_70C.

The first whole-circuit version gave 60.3 uVrms at tt_27C and 83.5 at ff_70C.
Every unit device was then made twice as wide and every node capacitor twice as
large. At the same cutoff this halves the noise power of every source whose
current noise grows with Gm, and since a narrow gate tunnels in proportion to its
length only, it also halves the tunnelling per unit of Gm, which lifted the gain
at ff_70C from -9.3 to -6.9 dB and with it the input-referred figure there. The
core current doubles (total power 0.590 uW at tt_27C in the CI run of a10ff86) and the ladder's capacitors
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

