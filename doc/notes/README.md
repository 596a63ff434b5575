# Design notes

Each note records one design failure met while the blocks were designed, with its cause and fix. Every figure in them is from the schematic unless the note says extracted. They come from single design runs of the project's benches (`signoff sim signoff/wacten.toml BENCH --corner CORNER`) or of scratch decks that were not committed, at the corner that the note names, on the netlists of the time. CI does not repeat them, and some no longer hold for the netlists now committed. The figures of the whole sign-off runs are in the README's results table.
