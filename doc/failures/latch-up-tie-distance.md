# Upper device row beyond the latch-up tie distance

With the split tail moved to a second device row beneath the Gm pair, the substrate ring's lower side dropped from 8.4 um to 21.4 um below the upper row's centre line. The kit's DRC then failed LU.b (N+ active in the p-well at most 20 um from a pSD tie) at the quad, whose 2.5 um fingers leave their lower edge about 20.2 um from the ring.

We added a pSD tap strip between the two rows, 8.6 um below the upper row's centre line, running the whole width of the cell and joined to the ring at both sides. Every N+ active of either row is now within 13 um of a tie.
