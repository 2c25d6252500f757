* node_cap_tracks, as Magic 8.3 extracts node_cap_tracks.mag with the sky130A tech file
C0 X_D1 X_D2 10.5714f
C1 X_D1 VSUBS 4.68801f
C2 X_D2 VSUBS 4.68801f
