=====================================================================
Tyresamplebank benches and their files
=====================================================================

1. Where each kind lives
========================

Every bench of the sign-off configurations is either a plain ngspice deck or a Python command
bench that runs ngspice itself. The decks sit in ``benches/`` with the generator that writes
some of them, and each kind of Python file that runs, reads or reports them has a folder of its
own. The following table lists the places.

======================  ============================  ==============================================
Kind                    Place                         Contents
======================  ============================  ==============================================
Hand-written decks      ``benches/*.sp``              loop, noise, gain, startup, trim_lsb, array_bus
Generated decks         ``benches/*.sp``,             function, function_cosim, inl, settle, power,
                        ``benches/readpath0.spice``   droop, supply_step, select_timing, sleep, wake,
                                                      and the read path of cell 0
Deck generator          ``benches/seqgen.py``         pin sequences and every generated deck
Post scripts            ``benches/post/``             function_post, inl_post, noise_post, settle_post,
                                                      sleep_post
Command benches         ``benches/command/``          offset, model_bench, feedback_cap
Measurement package     ``benches/tsb/``              inl, noise, readbench, readpath, runfolder, sleep,
                                                      settle, spice
Crossings               ``benches/crossings.toml``    block benches at the corner crossings, outside CI
Document generators     ``doc/plots.py``,             datasheet curves (``doc/plot_*.png``) and
                        ``doc/datasheet_table.py``    characteristics table (``doc/datasheet_table.rst``)
======================  ============================  ==============================================

The corner-crossing configuration stays beside the decks because ``make check`` runs every
configuration in ``signoff/``.

2. Generated decks
==================

``make decks`` (``python3 benches/seqgen.py`` from the project's root) writes every generated
deck. The header of each names the generator, and ``tests/test_seqgen.py`` fails when a committed
deck differs from what the generator writes, so a deck is changed in the generator and committed
together with it. The whole-circuit decks share the datasheet timing and the ``Sequence`` class
of pin waveforms, and the select timing deck drives the clock generator and the select on their
own with its pins moved around the CLK fall.

3. Scripts and the measurement package
======================================

signoff starts the post scripts and command benches from the project's root, as the
configurations name them (``post = "python3 benches/post/..."``, ``command = "python3
benches/command/..."``). Each puts ``benches/`` on its import path, and the project's root where
it needs ``model/``, and takes its measurements from ``benches/tsb/``. No script imports another
script. Every measurement in the package has its tests in ``tests/``.

The offset and model benches share ``tsb/readbench.py``, which contains the testbench of the
read path of cell 0, the ``Part`` class that runs one sample's writes and reads in one ngspice
session with its retry, selection and settling checks, and the run-folder options of a command
bench. The offset bench's own steps (trim search, temperature and supply sweep, supply split and
read check) are in ``benches/command/offset.py``.

4. Document generators
======================

``make plots`` and ``make datasheet`` run the document generators on a signoff run folder
(``RUN``, by default ``build/signoff``), and they write into ``doc/``. Both read the run folder
through ``tsb/runfolder.py``, and ``make plots`` also redraws the layout pictures from the GDS.
``make datasheet-status`` needs no run folder: it writes only the status column of the table again
from ``signoff/pending``, and keeps its figures.
